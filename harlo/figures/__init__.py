"""Readers that every block's post scripts use: raw files, loop gain, step response, tone, and the post command."""
