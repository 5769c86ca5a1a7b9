"""sky130A GDS layer map for the layers HARLO draws."""

# name: (gds layer, datatype) of the drawing purpose
DRAWING = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "urpm": (79, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# label (text) and pin purposes of the routing layers
LABEL = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PIN = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}


def gds(layer, purpose="drawing"):
    """Return the (layer, datatype) pair of a layer name and purpose."""
    table = {"drawing": DRAWING, "label": LABEL, "pin": PIN}.get(purpose)
    if table is None:
        raise ValueError(f"unknown layer purpose '{purpose}'")
    if layer not in table:
        raise ValueError(f"layer '{layer}' has no {purpose} purpose in the sky130A map")
    return table[layer]
