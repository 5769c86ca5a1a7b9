"""The kit's body current over channel current, fitted for the sizing code of every block."""
