"""hvamp's own checks: hand calculations against the benches, and the cross-check bench."""
