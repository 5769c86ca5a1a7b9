"""The size grid of release 0.1: the cells that signoff/harlo.toml signs off."""

# (kind, w per finger um, l um, fingers): the smallest legal device, two mid
# sizes with several fingers, and one large device
TRANSISTORS = [
    (kind, w, l, nf)
    for kind in ("nfet", "pfet")
    for (w, l, nf) in ((0.42, 0.5, 1), (2, 1, 4), (5, 2, 6), (20, 4, 4))
]

# the passive templates and the primitives built from them; each family's
# module documents the fields of its tuples
# (w um, l um, segments, own n-well): the smallest legal unit, hvamp's unit
# in its own n-well and in the substrate, and a wide long unit
RESISTORS = [
    (0.35, 0.51, 1, False),
    (1.41, 406, 7, True),
    (1.41, 406, 7, False),
    (5.73, 240, 4, True),
]
CAPACITORS = []
# (w um, l um, segments, pattern, per-unit n-wells): the smallest legal
# array, hvamp's feedback string, and a wide three-leg array in wells
ARRAYS = [
    (0.35, 0.51, 1, "D A B D", False),
    (1.41, 406, 7, "D A A A A A B A A A A A D", True),
    (2.85, 60, 3, "D A B C A B C A B C D", True),
]
ISOLATED = []
