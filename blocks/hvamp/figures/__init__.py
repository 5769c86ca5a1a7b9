"""Post scripts of the hvamp benches: figures read from the raw files that the decks write."""
