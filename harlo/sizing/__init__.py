"""Hand calculations of the HARLO blocks."""
