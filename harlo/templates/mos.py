"""Multi-finger thick-oxide transistor templates, nfet_g5v0d10v5 and pfet_g5v0d10v5.

The cell origin is the lower-left corner of the diffusion. Gates run vertically.
Sources and drains alternate from the left (source first), sources strap to a
met1 bar below the diffusion and drains to one above it. The gates rise past
the drain bar to a contacted poly strap with the gate bar on met1. A dummy gate
sits at the gate pitch beyond each end of the diffusion and runs down to a poly
contact under the source bar, so both dummies are tied to the source.
"""

from ..backend.base import union_box
from ..tech.rules import DEVICE, GENERATOR, RULES, snap, snap_down
from .names import length_name

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}


def to_nm(value_um, what):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{what} must be a number in um, got {value_um!r}")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % 5:
        raise ValueError(f"{what} = {value_um} um is not on the 5 nm grid")
    return int(nm)


def check_params(kind, w, l, nf):
    """Validate template parameters; w and l in um. Returns (w_nm, l_nm, nf)."""
    if kind not in MODELS:
        raise ValueError(f"unknown transistor kind '{kind}', expected nfet or pfet")
    w_nm = to_nm(w, "w")
    l_nm = to_nm(l, "l")
    if w_nm < DEVICE["w_min"]:
        raise ValueError(f"w = {w} um is below the {DEVICE['w_min'] / 1000} um minimum (difftap.2)")
    if w_nm > DEVICE["w_max"]:
        raise ValueError(f"w = {w} um is above the {DEVICE['w_max'] / 1000} um a finger may have")
    if l_nm < DEVICE["l_min"]:
        raise ValueError(f"l = {l} um is below the {DEVICE['l_min'] / 1000} um thick-oxide minimum (hvpoly.13)")
    if l_nm > DEVICE["l_max"]:
        raise ValueError(f"l = {l} um is above the {DEVICE['l_max'] / 1000} um that the model bins accept")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf must be a whole number of fingers of at least 1, got {nf!r}")
    if nf > DEVICE["nf_max"]:
        raise ValueError(f"nf = {nf} is above the {DEVICE['nf_max']} fingers a template draws")
    return w_nm, l_nm, nf


def cell_name(kind, w, l, nf):
    check_params(kind, w, l, nf)
    return f"harlo_{kind}_w{length_name(w)}_l{length_name(l)}_nf{nf}"


class MosGeometry:
    """Coordinates of one transistor template, in nanometres."""

    def __init__(self, kind, w_nm, l_nm, nf):
        self.kind, self.w, self.l, self.nf = kind, w_nm, l_nm, nf
        gap, end = GENERATOR["sd_gap"], GENERATOR["sd_end"]
        self.pitch = l_nm + gap
        self.gates = [(end + i * self.pitch, end + i * self.pitch + l_nm) for i in range(nf)]
        self.diff = (0, 0, 2 * end + nf * l_nm + (nf - 1) * gap, w_nm)
        right = self.diff[2]
        # contact column centres: the end regions are centred, the inner ones sit mid-gap
        self.columns = [end // 2]
        for i in range(1, nf):
            self.columns.append(self.gates[i - 1][1] + gap // 2)
        self.columns.append(right - end // 2)
        self.dummies = [(end - gap - l_nm, end - gap), (right + gap - end, right + gap - end + l_nm)]
        self.bar_low = (-GENERATOR["bar_gap"] - GENERATOR["bar"], -GENERATOR["bar_gap"])
        self.bar_high = (w_nm + GENERATOR["bar_gap"], w_nm + GENERATOR["bar_gap"] + GENERATOR["bar"])
        # lower-left x of the poly contact centred on each gate and dummy, on the 5 nm grid
        size = RULES["licon.1"]
        self.gate_cuts = [snap_down(left + (right - left - size) / 2) for left, right in self.gates]
        self.dummy_cuts = [snap_down(left + (right - left - size) / 2) for left, right in self.dummies]
        # dummy contacts sit mid-height in the source bar
        self.dummy_cut_y = snap_down(sum(self.bar_low) / 2 - size / 2)
        # gate strap clears the drain bar by more than m1.2 with the gate bar's enclosure
        self.strap_y = w_nm + GENERATOR["bar_gap"] + GENERATOR["bar"] + 110
        self.net = ["S" if j % 2 == 0 else "D" for j in range(nf + 1)]


def contact_row(lo, hi, size, space, margin):
    """Positions of as many contacts as fit in [lo + margin, hi - margin], centred."""
    room = hi - lo - 2 * margin
    count = max(1, (room - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    start = snap_down(lo + (hi - lo - span) // 2)
    return [start + k * (size + space) for k in range(count)]


def draw(layout, kind, w, l, nf, name=None):
    """Draw the bare transistor (no guard ring) and return its canvas. w and l in um."""
    w_nm, l_nm, nf = check_params(kind, w, l, nf)
    name = name or cell_name(kind, w, l, nf) + "_dev"
    geo = MosGeometry(kind, w_nm, l_nm, nf)
    cell = layout.cell(name)
    size, half = RULES["licon.1"], RULES["licon.1"] // 2
    x0, y0, x1, y1 = geo.diff

    cell.rect("diff", geo.diff)

    # gates and dummies
    top = geo.strap_y + GENERATOR["strap"]
    for left, right in geo.gates:
        cell.rect("poly", (left, -RULES["poly.8"], right, top))
    dummy_low = geo.dummy_cut_y - RULES["licon.8a"]
    for left, right in geo.dummies:
        cell.rect("poly", (left, dummy_low, right, y1 + RULES["poly.8"]))

    # source and drain columns
    contacts = column_contacts(w_nm)
    for cx, net in zip(geo.columns, geo.net):
        if net == "S":
            draw_column(cell, cx, contacts, low=geo.bar_low[0])
        else:
            draw_column(cell, cx, contacts, high=geo.bar_high[1])

    # dummy gate contacts under the source bar
    for cx in geo.dummy_cuts:
        poly_contact(cell, cx, geo.dummy_cut_y)

    # source and drain bars; the source bar reaches over both dummy contacts
    for net, (lo, hi) in (("S", geo.bar_low), ("D", geo.bar_high)):
        xs = [cx for cx, n in zip(geo.columns, geo.net) if n == net]
        left = min(min(xs) - half - RULES["m1.4"], x0)
        right = max(max(xs) + half + RULES["m1.4"], x1)
        if net == "S":
            left = min(left, geo.dummy_cuts[0] - RULES["m1.4"])
            right = max(right, geo.dummy_cuts[-1] + size + RULES["m1.4"])
        cell.pin(net, "met1", (left, lo, right, hi))

    # gate strap: poly, licon, li, mcon and the gate bar
    ys = geo.strap_y
    cell.rect("poly", (geo.gates[0][0], ys, geo.gates[-1][1], ys + GENERATOR["strap"]))
    cy = ys + RULES["licon.8a"]
    first, last = geo.gate_cuts[0], geo.gate_cuts[-1] + size
    for cx in geo.gate_cuts:
        cell.rect("licon", (cx, cy, cx + size, cy + size))
        cell.rect("mcon", (cx, cy, cx + size, cy + size))
    cell.rect("npc", (first - RULES["licon.15"], cy - RULES["licon.15"],
                      last + RULES["licon.15"], cy + size + RULES["licon.15"]))
    cell.rect("li", (first - RULES["li.5"], cy - 40, last + RULES["li.5"], cy + size + 40))
    cell.pin("G", "met1", (min(x0, first - RULES["m1.5"]), cy - RULES["m1.4"],
                           max(x1, last + RULES["m1.5"]), cy + size + RULES["m1.4"]))

    draw_implants(cell, kind, [geo.diff])
    return cell


def column_contacts(w_nm):
    """Licon rows, li span and mcon rows of a source or drain column over a diffusion w_nm high."""
    size = RULES["licon.1"]
    rows = contact_row(0, w_nm, size, RULES["licon.2"], RULES["licon.5c"])
    li_lo = rows[0] - RULES["li.5"]
    li_hi = rows[-1] + size + RULES["li.5"]
    if li_hi - li_lo < 400:
        grow = snap((400 - (li_hi - li_lo)) / 2)
        li_lo, li_hi = li_lo - grow, li_hi + grow
    mcons = contact_row(li_lo, li_hi, RULES["ct.1"], RULES["ct.2"], 0)
    return rows, (li_lo, li_hi), mcons


def draw_column(cell, cx, contacts, low=None, high=None):
    """A contacted column centred at cx; its met1 runs down to low or up to high when given."""
    rows, (li_lo, li_hi), mcons = contacts
    half = RULES["licon.1"] // 2
    for y in rows:
        cell.rect("licon", (cx - half, y, cx + half, y + RULES["licon.1"]))
    cell.rect("li", (cx - half, li_lo, cx + half, li_hi))
    for y in mcons:
        cell.rect("mcon", (cx - half, y, cx + half, y + RULES["ct.1"]))
    m1_lo = mcons[0] - RULES["m1.5"] if low is None else low
    m1_hi = mcons[-1] + RULES["ct.1"] + RULES["m1.5"] if high is None else high
    cell.rect("met1", (cx - half - RULES["m1.4"], m1_lo, cx + half + RULES["m1.4"], m1_hi))


def draw_implants(cell, kind, diffs):
    """Implant, thick-oxide marker and well around the diffusion boxes, and hvi over the whole cell."""
    x0 = min(box[0] for box in diffs)
    y0 = min(box[1] for box in diffs)
    x1 = max(box[2] for box in diffs)
    y1 = max(box[3] for box in diffs)
    implant, enc = ("nsdm", RULES["nsd.5a"]) if kind == "nfet" else ("psdm", RULES["psd.5a"])
    cell.rect(implant, (x0 - enc, y0 - enc, x1 + enc, y1 + enc))
    if kind == "nfet":
        enc = RULES["hvntm.3"]
        cell.rect("hvntm", (x0 - enc, y0 - enc, x1 + enc, y1 + enc))
    else:
        enc = RULES["hvdifftap.17"]
        cell.rect("nwell", (x0 - enc, y0 - enc, x1 + enc, y1 + enc))
    enc = GENERATOR["hvi_enclosure"]
    cell.rect("hvi", union_box([cell.bbox(), (x0 - enc, y0 - enc, x1 + enc, y1 + enc)]))


def poly_contact(cell, x, y):
    """A contacted poly landing from poly to met1, licon at (x, y); the poly itself is the caller's."""
    size = RULES["licon.1"]
    cell.rect("licon", (x, y, x + size, y + size))
    enc = RULES["licon.15"]
    cell.rect("npc", (x - enc, y - enc, x + size + enc, y + size + enc))
    enc = RULES["li.5"]
    cell.rect("li", (x - enc, y - enc, x + size + enc, y + size + enc))
    cell.rect("mcon", (x, y, x + size, y + size))
