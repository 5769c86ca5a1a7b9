"""Passive templates inside their own tap guard ring, as signed off alone."""

from ..backend.base import union_box
from ..tech.rules import RULES
from ..templates import res
from . import guarded


def check_well(well):
    if not isinstance(well, bool):
        raise ValueError(f"well must be True or False, got {well!r}")
    return well


def resistor_name(w, l, segments, well):
    check_well(well)
    return res.cell_name(w, l, segments) + ("_nw" if well else "")


def resistor_keepout(geo):
    """The box that a ring's inner edge must clear around a unit, in the unit's coordinates.

    The poly keeps poly.9 from the tap, urpm keeps rpm.6 from the tap's
    implant, and the unit's psdm keeps psd.2 from a p ring's psdm; a ring's
    implant reaches nsd.5b or psd.5b inside its tap. Every ring keeps all
    three, so the unit sits alike in a p and an n ring.
    """
    boxes = []
    for box, space in ((geo.poly, RULES["poly.9"]),
                       (geo.urpm, RULES["rpm.6"] + RULES["nsd.5b"]),
                       (geo.psdm, RULES["psd.2"] + RULES["psd.5b"])):
        x0, y0, x1, y1 = box
        boxes.append((x0 - space, y0 - space, x1 + space, y1 + space))
    return union_box(boxes)


def draw_resistor(layout, w, l, segments, well=False):
    """The unit in a p+ ring (B is the substrate) or in its own n-well inside an n+ ring (B is the well)."""
    name = resistor_name(w, l, segments, well)
    w_nm, l_nm, segments, segment = res.check_params(w, l, segments)
    geo = res.ResGeometry(w_nm, segment, segments)
    unit = layout.get(res.cell_name(w, l, segments) + "_dev") or res.draw(layout, w, l, segments)
    fit = guarded.fit_box(layout, resistor_keepout(geo))
    return guarded.ringed(layout, name, "n" if well else "p", unit, fit, "UNIT", ("R0", "R1"))[0]
