"""Common-centroid pair: two equal devices A and B in units on one transistor template.

A unit is an even number of fingers around drain columns of its own, so every
source column is shared and no drain is shared between the two devices. The
pattern gives the units of each row from the left, rows separated by single
spaces and row 0 at the bottom ("ABBA", "ABBA BAAB"). Each row is one
diffusion closed by a dummy finger with its gate on S at each end, with the
sources on the S bar below it and a met2 bus above it for each of DA, DB, GA
and GB.

Every unit of either device reaches its drain and gate buses through the same
contacts, vias, met1 widths and bus widths. What differs is the length of the
met1 risers. A single row stacks its buses as DA, DB, GA, GB upwards, so each
drain and gate riser of B is one bus pitch (520 nm) longer than that of A. At
125 mohm/sq over the 230 nm wide riser this is 0.28 ohm more on each of B's
drains and gates.

Two rows face each other across their buses, the upper row mirrored, and the
upper row stacks its buses in the opposite order (DB, DA, GB, GA from its
diffusion). The units of A in the lower row then have the short risers and
those in the upper row the long ones, and B the reverse, so a pattern with as
many units of each device in each row has the same riser lengths on A and B.
DA and GA are joined across the rows by met2 lines at the left end and DB and
GB by met2 lines at the right end, the drain line outside the gate line on
each side, and the S bars by met1 lines at both ends. The lines of A and of B
have the same lengths, and a pattern whose upper row is the lower one reversed
with A and B exchanged ("ABBA BAAB") gives a pair that is point-symmetric with
A and B exchanged. A body tap strip joined to the ring runs between the two
bus stacks. At most two rows are drawn.

Not matched are the bus spans inside a row, which follow the pattern, and
hence the buses that a riser crosses: a riser crosses the buses below its own
that span its unit, each crossing 230 x 320 nm of met1 under met2.
"""

from fractions import Fraction

from ..tech.rules import DEVICE, GENERATOR, RULES
from ..templates import mos
from ..templates.names import length_name
from . import guarded, rings, row
from .guarded import RING_KIND

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
DRAINS = {"A": "DA", "B": "DB"}
GATES = {"A": "GA", "B": "GB"}
# bus order from the diffusion, for the lower row and the upper one
BUSES = (("DA", "DB", "GA", "GB"), ("DB", "DA", "GB", "GA"))
ROWS_MAX = 2


def centroids(rows):
    """{letter: (x, y)} over the units of each letter; x is the unit's place in its row, y its row."""
    found = {}
    for y, text in enumerate(rows):
        for x, letter in enumerate(text):
            found.setdefault(letter, []).append((x, y))
    return {letter: (Fraction(sum(x for x, _ in places), len(places)),
                     Fraction(sum(y for _, y in places), len(places)))
            for letter, places in found.items()}


def show(point):
    return "(" + ", ".join(str(value) for value in point) + ")"


def check_pattern(pattern):
    """The rows of a common-centroid pattern, bottom row first; refuses one that is not centred."""
    if not isinstance(pattern, str):
        raise ValueError(f"pattern must be a string of A and B rows, got {pattern!r}")
    if not pattern:
        raise ValueError("pattern is empty")
    rows = pattern.split(" ")
    if any(not text for text in rows):
        raise ValueError(f"pattern '{pattern}' has an empty row: separate rows by single spaces")
    letters = sorted(set(pattern.replace(" ", "")) - {"A", "B"})
    if letters:
        raise ValueError(f"pattern '{pattern}' has letters {letters}; only A and B are units")
    if len({len(text) for text in rows}) > 1:
        raise ValueError(f"pattern '{pattern}' has rows of unequal length {[len(text) for text in rows]}")
    count = {letter: pattern.count(letter) for letter in "AB"}
    if count["A"] != count["B"]:
        raise ValueError(f"pattern '{pattern}' gives A {count['A']} and B {count['B']} units; "
                         "the devices must be equal")
    points = centroids(rows)
    if points["A"] != points["B"]:
        if len(rows) == 1:
            where = (f"x = {points['A'][0]} and that of B at x = {points['B'][0]}, "
                     "in units from the left")
        else:
            where = (f"(x, y) = {show(points['A'])} and that of B at {show(points['B'])}, "
                     "in units from the left and rows from the bottom")
        raise ValueError(f"pattern '{pattern}' is not centred: the centroid of A is at {where}")
    return rows


def check_params(kind, w, l, nf, pattern):
    """Refuse what cannot be drawn; nf is the fingers of one unit. Returns (w_nm, l_nm, rows)."""
    if kind not in mos.MODELS:
        raise ValueError(f"unknown transistor kind '{kind}', expected nfet or pfet")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 2 or nf % 2:
        raise ValueError(f"fingers per unit must be an even whole number of at least 2, got {nf!r}")
    rows = check_pattern(pattern)
    if len(rows) > ROWS_MAX:
        raise ValueError(f"pattern '{pattern}' has {len(rows)} rows; the pair joins at most {ROWS_MAX}")
    w_nm, l_nm, _ = mos.check_params(kind, w, l, nf)
    total = nf * len(rows[0]) + 2
    limit = DEVICE["nf_max"]
    if total > limit:
        raise ValueError(f"{total} fingers in a row with dummies are above the {limit} a row draws")
    return w_nm, l_nm, rows


def cell_name(kind, w, l, nf, pattern):
    rows = check_params(kind, w, l, nf, pattern)[2]
    return (f"harlo_ccpair_{kind[0]}_w{length_name(w)}_l{length_name(l)}_nf{nf}_"
            + "_".join(text.lower() for text in rows))


def unit_count(pattern):
    """{letter: units} of a pattern."""
    rows = check_pattern(pattern)
    return {letter: sum(text.count(letter) for text in rows) for letter in "AB"}


def island(w_nm, l_nm, nf, units):
    return row.unit_island(w_nm, l_nm, nf, units, DRAINS, GATES)


def draw_rows(layout, name, kind, w_nm, l_nm, nf, rows):
    """Two facing rows, their S bars joined at both ends and each other net at one end."""
    lower = row.draw(layout, name + "_row0", kind, [island(w_nm, l_nm, nf, rows[0])], "S", BUSES[0])
    upper = row.draw(layout, name + "_row1", kind, [island(w_nm, l_nm, nf, rows[1])], "S", BUSES[1])
    track, space = GENERATOR["track_width"], GENERATOR["track_space"]

    # the upper row's buses clear the lower row's by a track space on each
    # side of the body tap strip between them
    top = max(box[3] for layer, box in lower.pins()[BUSES[0][-1]])
    pitch = layout.placement_grid.pitch[1]
    n = guarded.ceil_div(2 * top + GENERATOR["ring_width"] + 2 * space, pitch)
    cell = layout.cell(name + "_dev")
    placed = [cell.place(lower, (0, 0), name="ROW0"), cell.place(upper, (0, n), "MX", name="ROW1")]
    pins = [placement.pins() for placement in placed]
    x0, x1 = lower.bbox(("diff",))[0], lower.bbox(("diff",))[2]

    # end lines: S on met1 next to the rows, then the gate and drain lines on met2
    landing = GENERATOR["via_landing"] // 2
    sides = {"left": ("S", "GA", "DA"), "right": ("S", "GB", "DB")}
    for side, nets in sides.items():
        for k, net in enumerate(nets):
            offset = space + k * (track + space)
            if side == "left":
                line_x = (x0 - offset - track, x0 - offset)
            else:
                line_x = (x1 + offset, x1 + offset + track)
            boxes = [box for shapes in pins for layer, box in shapes[net]]
            layer = "met1" if net == "S" else "met2"
            cell.pin(net, layer, (line_x[0], min(b[1] for b in boxes), line_x[1], max(b[3] for b in boxes)))
            for box in boxes:
                if side == "left":
                    reach = box[0] + landing if net != "S" else box[0] + track
                    cell.rect(layer, (line_x[0], box[1], reach, box[3]))
                else:
                    reach = box[2] - landing if net != "S" else box[2] - track
                    cell.rect(layer, (reach, box[1], line_x[1], box[3]))

    return cell, n * pitch // 2


def tap_strip(cell, ring_kind, inner_w, y):
    """A tap across the ring's hole at height y, with its li, merged into the ring's sides."""
    width = GENERATOR["ring_width"]
    half = width // 2
    box = (-half, y - half, inner_w + half, y + half)
    cell.rect("tap", box)
    cell.rect("li", box)
    size = RULES["licon.1"]
    low = y - size // 2
    for x in rings.cuts(0, inner_w, size, RULES["licon.2"]):
        cell.rect("licon", (x, low, x + size, low + size))
    enc = RULES[rings.IMPLANT_RULE[ring_kind]]
    cell.rect(rings.KINDS[ring_kind], (box[0], box[1] - enc, box[2], box[3] + enc))


def draw(layout, kind, w, l, nf, pattern):
    """The pair in its ring: DA DB GA GB on met2, S on met1, B on the ring."""
    w_nm, l_nm, rows = check_params(kind, w, l, nf, pattern)
    name = cell_name(kind, w, l, nf, pattern)
    if len(rows) == 1:
        device = row.draw(layout, name + "_dev", kind, [island(w_nm, l_nm, nf, rows[0])], "S", BUSES[0])
    else:
        device, middle = draw_rows(layout, name, kind, w_nm, l_nm, nf, rows)
    fit = guarded.fit_ring(layout, device, guarded.CORE_LAYERS + ("met2",))
    cell = guarded.ringed(layout, name, RING_KIND[kind], device, fit, "M0", PORTS[:5])[0]

    # A tap strip joined to the ring runs between the two bus stacks, because
    # without it the diffusion of two rows of 20 um fingers next to the buses
    # lies more than 15 um from a tap (Magic's LU.3).
    if len(rows) == 2:
        tap_strip(cell, RING_KIND[kind], fit[1], cell.grid_point(fit[0])[1] + middle)
    return cell
