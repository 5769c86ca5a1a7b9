"""Precision poly resistor template, res_xhigh_po (2000 ohm/sq under urpm).

The unit is a serpentine of vertical p+ poly strips, each a full resistor body
under the poly resistor marker with a slotted licon head at both ends. Strip
heads are joined in li, alternately at the top and the bottom, so the strips
are in series. The first strip's bottom head is R0 and the last strip's free
head is R1, both brought up to met1. The origin is the lower-left corner of the
first strip's poly.
"""

from ..tech.rules import GENERATOR, RULES, snap_down
from .mos import contact_row, to_nm
from .names import length_name

# the kit's fixed widths in nm, one model each
MODELS = {
    350: "sky130_fd_pr__res_xhigh_po_0p35",
    690: "sky130_fd_pr__res_xhigh_po_0p69",
    1410: "sky130_fd_pr__res_xhigh_po_1p41",
    2850: "sky130_fd_pr__res_xhigh_po_2p85",
    5730: "sky130_fd_pr__res_xhigh_po_5p73",
}

# Magic reads licon.8a of each head as terminal and holds what is left of the
# body to the 0.35 um width rule in both directions, so a segment needs 0.51 um,
# 10 nm more than the kit generator's lmin; the other limits are the template's
LIMITS = {
    "segment_min": 510,
    "segment_max": 500000,
    "segments_max": 64,
}


def check_width(w):
    w_nm = to_nm(w, "w")
    if w_nm not in MODELS:
        widths = ", ".join(f"{value / 1000:g}" for value in MODELS)
        raise ValueError(f"w = {w} um is not one of the kit's fixed widths ({widths} um)")
    return w_nm


def check_params(w, l, segments):
    """Validate the unit's parameters; w and l in um. Returns (w_nm, l_nm, segments, segment_nm)."""
    w_nm = check_width(w)
    l_nm = to_nm(l, "l")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ValueError(f"segments must be a whole number of at least 1, got {segments!r}")
    if segments > LIMITS["segments_max"]:
        raise ValueError(f"segments = {segments} is above the {LIMITS['segments_max']} segments a unit draws")
    if l_nm % segments or (l_nm // segments) % 5:
        raise ValueError(f"l = {l} um in {segments} segments does not put each segment on the 5 nm grid")
    segment = l_nm // segments
    if segment < LIMITS["segment_min"]:
        raise ValueError(f"segment length {segment / 1000:g} um is below the "
                         f"{LIMITS['segment_min'] / 1000:g} um minimum body length")
    if segment > LIMITS["segment_max"]:
        raise ValueError(f"segment length {segment / 1000:g} um is above the "
                         f"{LIMITS['segment_max'] / 1000:g} um a segment may have")
    return w_nm, l_nm, segments, segment


def model(w):
    return MODELS[check_width(w)]


def cell_name(w, l, segments):
    check_params(w, l, segments)
    return f"harlo_resxhigh_w{length_name(w)}_l{length_name(l)}_s{segments}"


def slots(w_nm):
    """Left edges of the licon slots across one head, centred on the strip."""
    pitch, size = GENERATOR["res_slot_pitch"], RULES["licon.1b"]
    count = (w_nm - 2 * RULES["licon.8a"] + pitch - size) // pitch
    span = count * pitch - (pitch - size)
    start = snap_down((w_nm - span) / 2)
    return [start + k * pitch for k in range(count)]


class ResGeometry:
    """Coordinates of one unit, in nanometres."""

    def __init__(self, w_nm, segment_nm, segments):
        self.w, self.segment, self.segments = w_nm, segment_nm, segments
        self.head = GENERATOR["res_head"]
        self.pitch = w_nm + GENERATOR["res_strip_space"]
        self.strips = [(i * self.pitch, i * self.pitch + w_nm) for i in range(segments)]
        self.top = segment_nm + 2 * self.head
        self.body = (self.head, self.head + segment_nm)
        # the xpc terminal that Magic reads reaches licon.8a into the marker
        reach = RULES["licon.8a"]
        self.heads = {"bottom": (0, self.head + reach), "top": (self.body[1] - reach, self.top)}
        self.slot_rows = {"bottom": (self.body[0] - RULES["licon.1c"], self.body[0]),
                          "top": (self.body[1], self.body[1] + RULES["licon.1c"])}
        # strip i joins strip i + 1 at the top when i is even
        self.joins = [(i, "top" if i % 2 == 0 else "bottom") for i in range(segments - 1)]
        self.r1_end = "top" if segments % 2 else "bottom"
        self.poly = (0, 0, self.strips[-1][1], self.top)
        grow = RULES["rpm.3"]
        x0, y0, x1, y1 = self.poly[0] - grow, -grow, self.poly[2] + grow, self.top + grow
        if x1 - x0 < RULES["urpm.1a"]:
            extra = (RULES["urpm.1a"] - (x1 - x0)) // 2
            x0, x1 = x0 - extra, x1 + extra
        self.urpm = (x0, y0, x1, y1)
        self.psdm = self.grown(RULES["rpm.4"])
        self.npc = self.grown(RULES["rpm.5"])

    def grown(self, margin):
        x0, y0, x1, y1 = self.poly
        return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def terminal(self, name):
        """(strip index, end) of R0 or R1."""
        if name == "R0":
            return 0, "bottom"
        return self.segments - 1, self.r1_end

    def pad(self, name):
        """The met1 pin box on a free head."""
        strip, end = self.terminal(name)
        left, right = self.strips[strip]
        columns = contact_row(left, right, RULES["ct.1"], RULES["ct.2"], 0)
        rows = contact_row(*self.slot_rows[end], RULES["ct.1"], RULES["ct.2"], 0)
        x0, x1 = columns[0] - RULES["m1.4"], columns[-1] + RULES["ct.1"] + RULES["m1.4"]
        # room for a via landing from the level above
        landing = GENERATOR["via_landing"]
        if x1 - x0 < landing:
            middle = (left + right) // 2
            x0, x1 = middle - landing // 2, middle + landing // 2
        y0, y1 = rows[0] - RULES["m1.5"], rows[-1] + RULES["ct.1"] + RULES["m1.5"]
        return (x0, y0, x1, y1), columns, rows


def draw(layout, w, l, segments, name=None):
    """Draw the bare unit (no ring) and return its canvas. w and l in um."""
    w_nm, l_nm, segments, segment = check_params(w, l, segments)
    geo = ResGeometry(w_nm, segment, segments)
    cell = layout.cell(name or cell_name(w, l, segments) + "_dev")

    # strips, marker and head slots
    size = RULES["licon.1b"]
    for left, right in geo.strips:
        cell.rect("poly", (left, 0, right, geo.top))
        cell.rect("polyres", (left, geo.body[0], right, geo.body[1]))
        for end in ("bottom", "top"):
            y0, y1 = geo.slot_rows[end]
            for x in slots(w_nm):
                cell.rect("licon", (left + x, y0, left + x + size, y1))

    # li over every head, joined across pairs of strips
    joined = set()
    for i, end in geo.joins:
        y0, y1 = geo.heads[end]
        cell.rect("li", (geo.strips[i][0], y0, geo.strips[i + 1][1], y1))
        joined.update({(i, end), (i + 1, end)})
    for i, (left, right) in enumerate(geo.strips):
        for end in ("bottom", "top"):
            if (i, end) not in joined:
                cell.rect("li", (left, geo.heads[end][0], right, geo.heads[end][1]))

    # free heads up to met1
    for net in ("R0", "R1"):
        box, columns, rows = geo.pad(net)
        for x in columns:
            for y in rows:
                cell.rect("mcon", (x, y, x + RULES["ct.1"], y + RULES["ct.1"]))
        cell.pin(net, "met1", box)

    # implants and the resistor layers
    cell.rect("psdm", geo.psdm)
    cell.rect("npc", geo.npc)
    cell.rect("urpm", geo.urpm)
    return cell
