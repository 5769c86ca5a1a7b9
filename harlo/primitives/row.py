"""A row of thick-oxide fingers whose gates and diffusion columns belong to several nets.

Each island is one diffusion. Its fingers run left to right; a column between
two fingers is a contacted source or drain on a net, or None where two gates
share uncontacted diffusion (a series stack). Columns of the rail net strap
down on met1 to the rail bar below the row, and fingers whose gate is on the
rail run down to a poly contact under that bar, as the template's dummies do.
Every other net has a met2 bus above the row: its columns rise on met1, and
its gates rise through a poly contact of their own, each to a via on the bus.
All fingers of a net are wired alike, so units of two devices see the same
contacts and the same vias.
"""

from ..backend.base import union_box
from ..tech.rules import GENERATOR, RULES, snap, snap_down
from ..templates import mos


class Island:
    """One diffusion: fingers as (gate net, l in nm), columns as nets or None."""

    def __init__(self, w_nm, fingers, columns):
        if len(columns) != len(fingers) + 1:
            raise ValueError(f"{len(fingers)} fingers need {len(fingers) + 1} columns, got {len(columns)}")
        if columns[0] is None or columns[-1] is None:
            raise ValueError("the end columns of a diffusion must be contacted")
        self.w = w_nm
        self.fingers = list(fingers)
        self.columns = list(columns)


def unit_island(w_nm, l_nm, nf, units, drains, gates, rail="S"):
    """One diffusion of units, each nf fingers around drain columns of its own, closed by a dummy finger on the rail.

    units names each unit's device left to right; drains and gates give each
    device's nets. nf is even, so every unit ends on a rail column that it
    shares with its neighbour.
    """
    fingers = [(rail, l_nm)]
    columns = [rail, rail]
    for unit in units:
        for k in range(nf):
            fingers.append((gates[unit], l_nm))
            columns.append(drains[unit] if k % 2 == 0 else rail)
    fingers.append((rail, l_nm))
    columns.append(rail)
    return Island(w_nm, fingers, columns)


class RowGeometry:
    """Coordinates of a row of islands, in nanometres; the first diffusion starts at x = 0, y = 0."""

    def __init__(self, kind, islands, rail, buses, end_dummies):
        if kind not in mos.MODELS:
            raise ValueError(f"unknown transistor kind '{kind}', expected nfet or pfet")
        self.kind, self.islands, self.rail = kind, islands, rail
        gap, end = GENERATOR["sd_gap"], GENERATOR["sd_end"]
        self.diffs, self.gates, self.columns, self.dummies = [], [], [], []
        x = 0
        for index, island in enumerate(islands):
            left = x
            x += end
            for k, (net, length) in enumerate(island.fingers):
                self.gates.append((net, x, x + length))
                x += length
                if k + 1 < len(island.fingers):
                    column = island.columns[k + 1]
                    if column is None:
                        x += RULES["poly.2"]
                    else:
                        self.columns.append((column, x + gap // 2))
                        x += gap
            x += end
            self.columns.append((island.columns[0], left + end // 2))
            self.columns.append((island.columns[-1], x - end // 2))
            self.diffs.append((left, 0, x, island.w))
            if end_dummies:
                first, last = island.fingers[0][1], island.fingers[-1][1]
                self.dummies.append((left + end - gap - first, left + end - gap))
                self.dummies.append((x + gap - end, x + gap - end + last))
            if index + 1 < len(islands):
                # the next diffusion clears this one's end dummy and its own by poly.2
                nxt = islands[index + 1].fingers[0][1]
                space = RULES["hvdifftap.15a"]
                if end_dummies:
                    space = max(space, 2 * (gap - end) + island.fingers[-1][1] + nxt + RULES["poly.2"])
                x += snap(space)
        self.columns.sort(key=lambda column: column[1])
        self.height = max(island.w for island in islands)

        size = RULES["licon.1"]
        self.bar = (-GENERATOR["bar_gap"] - GENERATOR["bar"], -GENERATOR["bar_gap"])
        self.rail_cut_y = snap_down(sum(self.bar) / 2 - size / 2)
        # a gate's own contact clears the diffusion by licon.14 and a pfet's
        # psdm by licon.9
        self.head_y = snap(self.height + max(RULES["licon.14"], RULES["psd.5a"] + RULES["licon.9"]))
        nets = [net for net, _, _ in self.gates] + [net for net, _ in self.columns]
        missing = sorted({net for net in nets if net not in buses and net != rail})
        if missing:
            raise ValueError(f"nets {missing} have no bus in {list(buses)}")
        track, space = GENERATOR["track_width"], GENERATOR["track_space"]
        base = self.head_y + size + RULES["m1.5"] + RULES["m1.2"] + space
        self.buses = {net: (base + k * (track + space), base + k * (track + space) + track)
                      for k, net in enumerate(buses)}


def square(x, y, size):
    half = size // 2
    return (x - half, y - half, x + half, y + half)


def via(cell, x, y, reach=None):
    """A via with its landings; reach is the met1 landing's (left, right) from x when trimmed."""
    landing = GENERATOR["via_landing"]
    left, right = reach or (landing // 2, landing // 2)
    cell.rect("via", square(x, y, RULES["via.1a"]))
    cell.rect("met1", (x - left, y - landing // 2, x + right, y + landing // 2))
    cell.rect("met2", square(x, y, landing))


def landing_reach(net, x, y, risers):
    """Left and right reach of a met1 landing at (x, y), kept m1.2 clear of other nets' risers.

    A contacted column at an island end sits closer to its gate than an inner
    one, so a landing there can come within m1.2 of the neighbouring riser.
    """
    half = GENERATOR["via_landing"] // 2
    space = RULES["m1.2"]
    left = right = half
    for other, (x0, y0, x1, y1) in risers:
        if other == net or y1 <= y - half - space or y0 >= y + half + space:
            continue
        if x0 >= x:
            right = min(right, x0 - space - x)
        elif x1 <= x:
            left = min(left, x - x1 - space)
    least = RULES["via.1a"] // 2 + RULES["via.4a"]
    if min(left, right) < least:
        raise ValueError(f"no room for a via landing of {net} at x = {x} between its neighbours")
    return left, right


def draw(layout, name, kind, islands, rail, buses, end_dummies=False):
    """Draw the row as a bare device cell; the rail's pin is its met1 bar, every other net's its met2 bus."""
    geo = RowGeometry(kind, islands, rail, buses, end_dummies)
    cell = layout.cell(name)
    size = RULES["licon.1"]
    half = size // 2
    wire = size + 2 * RULES["m1.4"]
    for box in geo.diffs:
        cell.rect("diff", box)

    # columns
    taps = {net: [] for net in buses}
    risers, landings = [], []
    for island, box in zip(geo.islands, geo.diffs):
        contacts = mos.column_contacts(island.w)
        for net, cx in geo.columns:
            if not box[0] < cx < box[2]:
                continue
            if net == rail:
                mos.draw_column(cell, cx, contacts, low=geo.bar[0])
            else:
                top = (geo.buses[net][0] + geo.buses[net][1]) // 2
                mos.draw_column(cell, cx, contacts, high=top)
                edge = half + RULES["m1.4"]
                risers.append((net, (cx - edge, contacts[2][0] - RULES["m1.5"], cx + edge, top)))
                landings.append((net, cx, top))
                taps[net].append(cx)

    # gates: the rail's down to a contact in the bar, the others up to a
    # contact of their own and a via on their bus
    rail_low = geo.rail_cut_y - RULES["licon.8a"]
    rail_cuts = []
    for net, left, right in geo.gates:
        cut = snap_down((left + right - size) / 2)
        if net == rail:
            cell.rect("poly", (left, rail_low, right, geo.height + RULES["poly.8"]))
            mos.poly_contact(cell, cut, geo.rail_cut_y)
            rail_cuts.append(cut)
            continue
        cell.rect("poly", (left, -RULES["poly.8"], right, geo.head_y + size + RULES["licon.8a"]))
        mos.poly_contact(cell, cut, geo.head_y)
        top = (geo.buses[net][0] + geo.buses[net][1]) // 2
        cx = cut + half
        riser = (cx - wire // 2, geo.head_y - RULES["m1.5"], cx + wire // 2, top)
        cell.rect("met1", riser)
        risers.append((net, riser))
        landings.append((net, cx, top))
        taps[net].append(cx)
    for left, right in geo.dummies:
        cut = snap_down((left + right - size) / 2)
        cell.rect("poly", (left, rail_low, right, geo.height + RULES["poly.8"]))
        mos.poly_contact(cell, cut, geo.rail_cut_y)
        rail_cuts.append(cut)

    # rail bar over every rail column and rail gate contact
    xs = [cx - half - RULES["m1.4"] for net, cx in geo.columns if net == rail]
    xs += [cx + half + RULES["m1.4"] for net, cx in geo.columns if net == rail]
    xs += [cut - RULES["m1.4"] for cut in rail_cuts] + [cut + size + RULES["m1.4"] for cut in rail_cuts]
    xs += [geo.diffs[0][0], geo.diffs[-1][2]]
    cell.pin(rail, "met1", (min(xs), geo.bar[0], max(xs), geo.bar[1]))

    for net, x, y in landings:
        via(cell, x, y, landing_reach(net, x, y, risers))

    # buses; landings of one net closer than m1.2 are joined on met1, since
    # no other net's line runs between neighbouring fingers and columns
    landing = GENERATOR["via_landing"]
    for net, (y0, y1) in geo.buses.items():
        if not taps[net]:
            raise ValueError(f"bus {net} has nothing on it")
        xs = sorted(taps[net])
        for a, b in zip(xs, xs[1:]):
            if b - a < landing + RULES["m1.2"]:
                cell.rect("met1", (a, y0, b, y1))
        cell.pin(net, "met2", (min(taps[net]) - landing // 2, y0, max(taps[net]) + landing // 2, y1))

    mos.draw_implants(cell, kind, [union_box(geo.diffs)])
    return cell
