"""A MiM capacitor row inside a p+ tap ring, as signed off alone."""

from ..tech.rules import GENERATOR
from ..templates import mim
from . import rings
from .guarded import ceil_div

CORE_LAYERS = ("met3", "capm", "via3", "met4")


def fit_ring(layout, device):
    """Grid point for the capacitor and the ring's inner box, clearing its metal on every side."""
    px, py = layout.placement_grid.pitch
    x0, y0, x1, y1 = device.bbox(CORE_LAYERS)
    clear = GENERATOR["ring_clear"]
    m = ceil_div(clear - x0, px)
    n = ceil_div(clear - y0, py)
    inner_w = ceil_div(m * px + x1 + clear, px) * px
    inner_h = ceil_div(n * py + y1 + clear, py) * py
    return (m, n), inner_w, inner_h


def draw_capacitor(layout, w, l, plates=1):
    """The capacitor in its ring: pins C0 (met4) and C1 (met3) on the capacitor, B on the ring."""
    name = mim.cell_name(w, l, plates)
    device = layout.get(name + "_dev") or mim.draw(layout, w, l, plates)
    mn, inner_w, inner_h = fit_ring(layout, device)
    ring = layout.get(rings.cell_name("p", inner_w, inner_h)) or rings.draw(layout, "p", inner_w, inner_h)
    cell = layout.cell(name)
    ring_at = cell.place(ring, (0, 0), name="RING")
    device_at = cell.place(device, mn, name="CAP")
    cell.export_pins(device_at, ("C0", "C1"))
    cell.export_pins(ring_at, ("B",))
    return cell
