"""Figures of the block benches, read from the raw files that their decks write."""
