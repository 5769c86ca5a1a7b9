"""Interdigitated resistor-ratio array of res_xhigh_po units.

The pattern names the units left to right: D is a dummy, any other capital
letter a leg. All units are one cell at one pitch and in one orientation,
and each is wired alike. Every terminal drops on met2 to a met1 track in a
channel below the units, one track per net, and one met2 line per net
leaves through the bottom of the outer p+ tap ring to the port pin. With
wells, each unit sits in its own n-well inside its n+ tap ring, and the R0
line ties that ring on its way down.
"""

from ..tech.rules import GENERATOR, RULES
from ..templates import res
from ..templates.names import length_name
from . import guarded, passive, rings
from .row import via

DUMMY = "D"


def parse_pattern(pattern):
    """The pattern's letters as a list; refuses anything but single capitals with a dummy at each end."""
    if not isinstance(pattern, str):
        raise ValueError(f"pattern must be a string of letters, got {pattern!r}")
    if not pattern.strip():
        raise ValueError("pattern is empty")
    tokens = pattern.split(" ")
    for token in tokens:
        if token == "":
            raise ValueError(f"pattern {pattern!r} has letters not separated by single spaces")
        if len(token) != 1 or not ("A" <= token <= "Z"):
            raise ValueError(f"pattern token {token!r} is not a single capital letter")
    if tokens[0] != DUMMY or tokens[-1] != DUMMY:
        raise ValueError(f"pattern {pattern!r} needs a dummy {DUMMY} at each end")
    if all(token == DUMMY for token in tokens):
        raise ValueError(f"pattern {pattern!r} has no leg")
    return tokens


def legs(tokens):
    """{leg: unit count}, legs in alphabetical order."""
    counts = {}
    for token in tokens:
        if token != DUMMY:
            counts[token] = counts.get(token, 0) + 1
    return dict(sorted(counts.items()))


def unit_nets(tokens):
    """(R0 net, R1 net) of every unit, left to right."""
    seen = {}
    nets = []
    for token in tokens:
        if token == DUMMY:
            nets.append(("DUM", "DUM"))
            continue
        j = seen.get(token, 0)
        nets.append((f"{token}{j}", f"{token}{j + 1}"))
        seen[token] = j + 1
    return nets


def ports(tokens):
    names = [f"{leg}{j}" for leg, count in legs(tokens).items() for j in range(count + 1)]
    return names + ["DUM", "B"]


def cell_name(w, l, segments, pattern, wells):
    tokens = parse_pattern(pattern)
    res.check_params(w, l, segments)
    passive.check_well(wells)
    letters = "".join(tokens).lower()
    suffix = "_nw" if wells else ""
    return f"harlo_rrarray_w{length_name(w)}_l{length_name(l)}_s{segments}_{letters}{suffix}"


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


class Unit:
    """The placed unit cell and the boxes that set the array's pitch and ring, in its own coordinates."""

    def __init__(self, layout, w, l, segments, wells):
        w_nm, l_nm, segments, segment = res.check_params(w, l, segments)
        self.geo = res.ResGeometry(w_nm, segment, segments)
        if wells:
            name = passive.resistor_name(w, l, segments, True)
            self.cell = layout.get(name) or passive.draw_resistor(layout, w, l, segments, True)
            # the n-well of the unit's own ring, kept hvnwell.8 from its neighbours
            # and hvdifftap.20 from the outer p+ tap
            self.body = self.cell.bbox(("nwell",))
            self.spacing = RULES["hvnwell.8"]
            self.keepout = grown(self.body, RULES["hvdifftap.20"])
            self.tie_y = -GENERATOR["ring_width"] // 2
        else:
            name = res.cell_name(w, l, segments) + "_dev"
            self.cell = layout.get(name) or res.draw(layout, w, l, segments)
            self.body = self.geo.urpm
            self.spacing = RULES["urpm.2"]
            self.keepout = passive.resistor_keepout(self.geo)
            self.tie_y = None
        pins = self.cell.pins()
        self.pads = {net: pins[net][0][1] for net in ("R0", "R1")}
        # R1 comes down on met2 over its own strip; a one-strip unit has R0 on
        # that strip, so its R1 line steps aside by one met2 landing and space
        landing = GENERATOR["via_landing"]
        self.x = {"R0": centre(self.pads["R0"])[0], "R1": centre(self.pads["R1"])[0]}
        if segments == 1:
            self.x["R1"] = self.x["R0"] + landing + RULES["m2.2"]
        right = max(self.body[2], self.x["R1"] + landing // 2)
        left = min(self.body[0], self.x["R0"] - landing // 2)
        self.width = max(self.body[2] - self.body[0] + self.spacing,
                         right - left + RULES["m2.2"],
                         self.geo.poly[2] - self.geo.poly[0] + RULES["poly.9"])


def draw(layout, w, l, segments, pattern, wells=False):
    """The array in its outer p+ ring; ports X0..Xk of each leg, DUM and B."""
    tokens = parse_pattern(pattern)
    name = cell_name(w, l, segments, pattern, wells)
    unit = Unit(layout, w, l, segments, wells)
    px, py = layout.placement_grid.pitch
    step = guarded.ceil_div(unit.width, px)
    pitch = step * px
    nets = unit_nets(tokens)
    landing = GENERATOR["via_landing"]
    track, space = GENERATOR["track_width"], GENERATOR["track_space"]

    # terminals: (net, x of its met2 line from unit 0's origin, pin, unit index)
    terminals = []
    for k, (r0, r1) in enumerate(nets):
        for pin, net in (("R0", r0), ("R1", r1)):
            terminals.append((net, unit.x[pin] + k * pitch, pin, k))
    order = []
    for net, *_ in terminals:
        if net not in order:
            order.append(net)
    shared = [net for net in order if sum(1 for t in terminals if t[0] == net) > 1]

    # tracks below the units, one per net with more than one terminal
    top = unit.body[1] - space
    tracks = {}
    for index, net in enumerate(shared):
        y1 = top - index * (track + space)
        tracks[net] = (y1 - track, y1)
    lowest = min([y0 for y0, _ in tracks.values()] + [top])
    span = (unit.keepout[0], min(unit.keepout[1], lowest - space),
            unit.keepout[2] + (len(tokens) - 1) * pitch, unit.keepout[3])

    # outer ring on the grid around units and tracks
    (m0, n0), inner_w, inner_h = guarded.fit_box(layout, span)
    ring = layout.get(rings.cell_name("p", inner_w, inner_h)) or rings.draw(layout, "p", inner_w, inner_h)
    cell = layout.cell(name)
    ring_at = cell.place(ring, (0, 0), name="RING")
    for k in range(len(tokens)):
        cell.place(unit.cell, (m0 + k * step, n0), name=f"U{k}")
    dx, dy = m0 * px, n0 * py

    # met2 drops from every terminal to its track, with the well tie
    exits = {}
    bottom = -GENERATOR["ring_width"] - GENERATOR["hvi_enclosure"] - landing
    for net, x, pin, k in terminals:
        x_pad, y_pad = centre(unit.pads[pin])
        x_pad, y_pad = x_pad + k * pitch + dx, y_pad + dy
        x_line = x + dx
        via(cell, x_pad, y_pad)
        if x_line != x_pad:
            cell.rect("met2", (min(x_pad, x_line) - landing // 2, y_pad - landing // 2,
                               max(x_pad, x_line) + landing // 2, y_pad + landing // 2))
        if net in tracks:
            y_end = (tracks[net][0] + tracks[net][1]) // 2 + dy
            via(cell, x_line, y_end)
        else:
            y_end = bottom
        if net not in exits:
            exits[net] = x_line
            y_end = bottom
        cell.rect("met2", (x_line - landing // 2, y_end - landing // 2, x_line + landing // 2, y_pad))
        if pin == "R0" and unit.tie_y is not None:
            via(cell, x_line, unit.tie_y + dy)

    for net, (y0, y1) in tracks.items():
        xs = [x + dx for n, x, _, _ in terminals if n == net]
        cell.rect("met1", (min(xs) - landing // 2, y0 + dy, max(xs) + landing // 2, y1 + dy))

    # port pins where the lines leave the ring
    for net, x in exits.items():
        cell.pin(net, "met2", (x - landing // 2, bottom - landing // 2, x + landing // 2, bottom + landing // 2))
    cell.export_pins(ring_at, ("B",))
    return cell
