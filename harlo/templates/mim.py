"""MiM capacitor template, sky130_fd_pr__cap_mim_m3_1.

The cell origin is the lower-left corner of the first capm plate. Equal plates
of w (across) by l (up) lie in a row along x, one capm.2a gap apart, over a
single met3 bottom plate that encloses them all by capm.3 and runs on below
them as a bar for the C1 pin. Each plate is filled with via3 up to capm.4 from
its edge, and one met4 sheet over the row joins the top plates as C0.
"""

import math

from ..tech.rules import GENERATOR, RULES, snap_down
from .mos import to_nm
from .names import length_name

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# the plate sizes of the kit's own device generator (wmin, lmin 2 um; wmax,
# lmax 30 um), and the longest row that the template draws
LIMITS = {
    "side_min": 2000,
    "side_max": 30000,
    "plates_max": 16,
}


def check_params(w, l, plates):
    """Validate template parameters; w and l in um. Returns (w_nm, l_nm, plates)."""
    sizes = []
    for what, value in (("w", w), ("l", l)):
        if isinstance(value, float) and not math.isfinite(value):
            raise ValueError(f"{what} must be a finite number in um, got {value!r}")
        nm = to_nm(value, what)
        if nm < LIMITS["side_min"]:
            raise ValueError(f"{what} = {value} um is below the {LIMITS['side_min'] / 1000:g} um "
                             "smallest plate of the kit's device generator")
        if nm > LIMITS["side_max"]:
            raise ValueError(f"{what} = {value} um is above the {LIMITS['side_max'] / 1000:g} um "
                             "largest plate of the kit's device generator")
        sizes.append(nm)
    if isinstance(plates, bool) or not isinstance(plates, int) or plates < 1:
        raise ValueError(f"plates must be a whole number of at least 1, got {plates!r}")
    if plates > LIMITS["plates_max"]:
        raise ValueError(f"plates = {plates} is above the {LIMITS['plates_max']} plates a row may hold")
    return sizes[0], sizes[1], plates


def cell_name(w, l, plates):
    check_params(w, l, plates)
    return f"harlo_mim_w{length_name(w)}_l{length_name(l)}_n{plates}"


def via_row(lo, hi):
    """Lower edges of the via3 that fit in [lo, hi] at capm.4 from each end, centred."""
    size, space, margin = RULES["via3.1"], RULES["via3.2"], RULES["capm.4"]
    count = (hi - lo - 2 * margin - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = lo + snap_down((hi - lo - span) / 2)
    return [start + k * (size + space) for k in range(count)]


class MimGeometry:
    """Coordinates of one capacitor row, in nanometres."""

    def __init__(self, w_nm, l_nm, plates):
        self.w, self.l, self.count = w_nm, l_nm, plates
        pitch = w_nm + GENERATOR["mim_gap"]
        self.plates = [(k * pitch, 0, k * pitch + w_nm, l_nm) for k in range(plates)]
        right = self.plates[-1][2]
        enclosure = RULES["capm.3"]
        self.bottom = (-enclosure, -enclosure, right + enclosure, l_nm + enclosure)
        self.strap = (self.bottom[0], self.bottom[1] - GENERATOR["mim_strap"], self.bottom[2], self.bottom[1])
        inset = GENERATOR["mim_met4_inset"]
        self.top = (inset, inset, right - inset, l_nm - inset)
        self.via_x = [via_row(x0, x1) for x0, _, x1, _ in self.plates]
        self.via_y = via_row(0, l_nm)


def draw(layout, w, l, plates, name=None):
    """Draw the bare capacitor row (no guard ring) and return its canvas. w and l in um."""
    w_nm, l_nm, plates = check_params(w, l, plates)
    name = name or cell_name(w, l, plates) + "_dev"
    geo = MimGeometry(w_nm, l_nm, plates)
    cell = layout.cell(name)
    size = RULES["via3.1"]

    # bottom plate and the C1 bar
    cell.rect("met3", geo.bottom)
    cell.pin("C1", "met3", geo.strap)

    # top plates and their via3
    for plate, columns in zip(geo.plates, geo.via_x):
        cell.rect("capm", plate)
        for x in columns:
            for y in geo.via_y:
                cell.rect("via3", (x, y, x + size, y + size))

    cell.pin("C0", "met4", geo.top)
    return cell
