"""A transistor template inside its own tap guard ring, as signed off alone."""

from ..tech.rules import GENERATOR
from ..templates import mos
from . import rings

RING_KIND = {"nfet": "p", "pfet": "n"}
CORE_LAYERS = ("diff", "poly", "li", "met1", "nsdm", "psdm", "npc", "hvntm")


def ceil_div(a, b):
    return -(-a // b)


def fit_box(layout, keepout):
    """Grid point for a device and the ring's inner box around its keep-out box (device coordinates)."""
    px, py = layout.placement_grid.pitch
    x0, y0, x1, y1 = keepout
    m = ceil_div(-x0, px)
    n = ceil_div(-y0, py)
    inner_w = ceil_div(m * px + x1, px) * px
    inner_h = ceil_div(n * py + y1, py) * py
    return (m, n), inner_w, inner_h


def fit_ring(layout, device, layers=CORE_LAYERS):
    """Grid point for the device and the ring's inner box, clearing the device's layers on every side."""
    x0, y0, x1, y1 = device.bbox(layers)
    clear = GENERATOR["ring_clear"]
    return fit_box(layout, (x0 - clear, y0 - clear, x1 + clear, y1 + clear))


def ringed(layout, name, kind, device, fit, device_name, pins):
    """A cell holding the device at fit's grid point inside a ring of that kind; B on the ring."""
    mn, inner_w, inner_h = fit
    ring = layout.get(rings.cell_name(kind, inner_w, inner_h)) or rings.draw(layout, kind, inner_w, inner_h)
    cell = layout.cell(name)
    ring_at = cell.place(ring, (0, 0), name="RING")
    device_at = cell.place(device, mn, name=device_name)
    cell.export_pins(device_at, pins)
    cell.export_pins(ring_at, ("B",))
    return cell, ring


def draw(layout, kind, w, l, nf):
    """The transistor in its ring, and the ring: pins D G S on the device bars, B on the ring."""
    name = mos.cell_name(kind, w, l, nf)
    device = layout.get(name + "_dev") or mos.draw(layout, kind, w, l, nf)
    return ringed(layout, name, RING_KIND[kind], device, fit_ring(layout, device), "M0", ("D", "G", "S"))
