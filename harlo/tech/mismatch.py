"""Mismatch coefficients of the kit's thick-oxide devices."""

# threshold-voltage mismatch in mV um, as sigma(dVt) = A / sqrt(W L) per
# device (HARLO architecture, Technology)
AVT = {"nfet": 8.2, "pfet": 12.0}
