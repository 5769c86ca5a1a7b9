"""A transistor template inside its own tap guard ring, as signed off alone."""

from ..tech.rules import GENERATOR
from ..templates import mos
from . import rings

RING_KIND = {"nfet": "p", "pfet": "n"}
CORE_LAYERS = ("diff", "poly", "li", "met1", "nsdm", "psdm", "npc", "hvntm")


def ceil_div(a, b):
    return -(-a // b)


def fit_ring(layout, device):
    """Grid point for the device and the ring's inner box, clearing the core on every side."""
    px, py = layout.placement_grid.pitch
    x0, y0, x1, y1 = device.bbox(CORE_LAYERS)
    clear = GENERATOR["ring_clear"]
    m = ceil_div(clear - x0, px)
    n = ceil_div(clear - y0, py)
    inner_w = ceil_div(m * px + x1 + clear, px) * px
    inner_h = ceil_div(n * py + y1 + clear, py) * py
    return (m, n), inner_w, inner_h


def draw(layout, kind, w, l, nf):
    """The transistor in its ring, and the ring: pins D G S on the device bars, B on the ring."""
    name = mos.cell_name(kind, w, l, nf)
    device = layout.get(name + "_dev") or mos.draw(layout, kind, w, l, nf)
    mn, inner_w, inner_h = fit_ring(layout, device)
    ring_name = rings.cell_name(RING_KIND[kind], inner_w, inner_h)
    ring = layout.get(ring_name) or rings.draw(layout, RING_KIND[kind], inner_w, inner_h)
    cell = layout.cell(name)
    ring_at = cell.place(ring, (0, 0), name="RING")
    device_at = cell.place(device, mn, name="M0")
    cell.export_pins(device_at, ("D", "G", "S"))
    cell.export_pins(ring_at, ("B",))
    return cell, ring
