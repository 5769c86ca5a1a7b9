"""MiM capacitor template, sky130_fd_pr__cap_mim_m3_1.

The cell origin is the lower-left corner of the first capm plate. Equal plates
of w (across) by l (up) lie in a row along x, one capm.2a gap apart, over a
single met3 bottom plate that encloses them all by capm.3. The C1 pin lies on
the lower side of that enclosure ring, because any met3 drawn beyond the
bottom plate adds to Magic's fringe coupling from the met4 above. Each plate
is contacted by one row of via3 along its top edge, under a met4 strip whose
tab crosses the top edge; a bar above the bottom plate joins the tabs as C0,
and a lone plate carries C0 on its tab.
"""

import math

from ..tech.rules import GENERATOR, RULES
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


def via_count(w_nm, l_nm):
    """via3 in the top row of one plate: one per mim_via_area of plate, at least one, at most a full row."""
    size, space, margin = RULES["via3.1"], RULES["via3.2"], RULES["capm.4"]
    full = (w_nm - 2 * margin - size) // (size + space) + 1
    return max(1, min(full, w_nm * l_nm // GENERATOR["mim_via_area"]))


class MimGeometry:
    """Coordinates of one capacitor row, in nanometres."""

    def __init__(self, w_nm, l_nm, plates):
        self.w, self.l, self.count = w_nm, l_nm, plates
        pitch = w_nm + GENERATOR["mim_gap"]
        self.plates = [(k * pitch, 0, k * pitch + w_nm, l_nm) for k in range(plates)]
        right = self.plates[-1][2]
        enclosure = RULES["capm.3"]
        self.bottom = (-enclosure, -enclosure, right + enclosure, l_nm + enclosure)
        self.ring_pin = (self.bottom[0], self.bottom[1], self.bottom[2], self.bottom[1] + enclosure)

        # via3 row along the top edge of each plate, from its left corner
        size, space, margin = RULES["via3.1"], RULES["via3.2"], RULES["capm.4"]
        cover = RULES["m4.3"]
        self.vias = via_count(w_nm, l_nm)
        self.via_y = l_nm - margin - size
        self.via_x = [[x0 + margin + k * (size + space) for k in range(self.vias)] for x0, _, _, _ in self.plates]
        self.strips = [(row[0] - cover, self.via_y - cover, row[-1] + size + cover, self.via_y + size + cover)
                       for row in self.via_x]

        # met4 tabs out over the top edge, and the bar that joins them
        lone = plates == 1
        reach = self.bottom[3] + GENERATOR["mim_stub" if lone else "mim_bar_gap"]
        self.tabs = [(x0, y1, x0 + size + 2 * cover, reach) for x0, _, _, y1 in self.strips]
        if lone:
            self.bar = None
            self.pin = (self.tabs[0][0], self.bottom[3], self.tabs[0][2], reach)
        else:
            self.bar = (self.tabs[0][0], reach, self.tabs[-1][2], reach + GENERATOR["mim_bar"])
            self.pin = self.bar


def draw(layout, w, l, plates, name=None):
    """Draw the bare capacitor row (no guard ring) and return its canvas. w and l in um."""
    w_nm, l_nm, plates = check_params(w, l, plates)
    name = name or cell_name(w, l, plates) + "_dev"
    geo = MimGeometry(w_nm, l_nm, plates)
    cell = layout.cell(name)
    size = RULES["via3.1"]

    # bottom plate, C1 on its enclosure ring below the plates
    cell.rect("met3", geo.bottom)
    cell.pin("C1", "met3", geo.ring_pin)

    # top plates, their via3 row and met4
    for plate, row, strip, tab in zip(geo.plates, geo.via_x, geo.strips, geo.tabs):
        cell.rect("capm", plate)
        for x in row:
            cell.rect("via3", (x, geo.via_y, x + size, geo.via_y + size))
        cell.rect("met4", strip)
        cell.rect("met4", tab)

    cell.pin("C0", "met4", geo.pin)
    return cell
