"""A MiM capacitor row inside a p+ tap ring, as signed off alone."""

from ..templates import mim
from . import guarded

CORE_LAYERS = ("met3", "capm", "via3", "met4")


def draw_capacitor(layout, w, l, plates=1):
    """The capacitor in its ring: pins C0 (met4) and C1 (met3) on the capacitor, B on the ring."""
    name = mim.cell_name(w, l, plates)
    device = layout.get(name + "_dev") or mim.draw(layout, w, l, plates)
    return guarded.ringed(layout, name, "p", device, guarded.fit_ring(layout, device, CORE_LAYERS),
                          "CAP", ("C0", "C1"))[0]
