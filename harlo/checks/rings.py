"""Guard-ring check on a GDS file (KLayout Python).

    python -m harlo.checks.rings FILE.gds [TOP]

Every instance of a ring cell under the top cell, and the top cell itself
when it is one, is judged on its own. A tap ring (harlo_ptapring_*,
harlo_ntapring_*) holds one tap loop and a deep n-well ring (harlo_dnwring_*)
an n+ loop and a p+ loop. Each implant is judged alone: its tap (tap under
psdm or nsdm), the li over that tap and the met1 over that li must each merge
into one polygon with exactly one hole. The devices that the ring guards must
have all their diffusion inside the innermost hole; a device that lies inside
no ring is counted against every ring of the cell that places it. An n+ loop must sit on
n-well, and a deep n-well ring's n-well must cover the whole edge of its deep
n-well. Inside a p+ loop the only wells allowed are n-wells that lie wholly in
the hole and are tied through an n+ tap to a net other than the loop's own,
one that reaches a port of the top cell or a device terminal.

One line is printed per ring, starting with 'closed ring' or 'open ring'.
The exit code is 0 when every ring is closed, 1 when one is open, and 2 when
the file cannot be read, the top cell is missing or no ring is found.
"""

import fnmatch
import sys

import klayout.db as kdb

from ..tech.layers import DRAWING, LABEL
from . import gds

# the tap loops of each kind of ring cell, outermost first
RING_CELLS = {
    "harlo_ptapring_*": ("p+",),
    "harlo_ntapring_*": ("n+",),
    "harlo_dnwring_*": ("n+", "p+"),
}
IMPLANT = {"p+": "psdm", "n+": "nsdm"}

# layers that carry a net, for the well potentials; poly under the resistor
# marker is a resistor body and joins nothing
LAYERS = ("nwell", "dnwell", "tap", "diff", "poly", "polyres", "licon", "li", "mcon", "met1",
          "via", "met2", "via2", "met3", "via3", "met4", "nsdm", "psdm")
WIRES = ("nwell", "dnwell", "ntap", "ptap", "diff", "wire_poly", "licon", "li", "mcon", "met1",
         "via", "met2", "via2", "met3", "via3", "met4")
STACK = (("ntap", "licon"), ("ptap", "licon"), ("wire_poly", "licon"), ("diff", "licon"),
         ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
         ("nwell", "ntap"), ("nwell", "dnwell"))


class RingCheckError(Exception):
    """The check could not judge the file."""


def load(path, top=None):
    return gds.load(path, top, RingCheckError)


def region(layout, cell, name, trans=None):
    index = layout.find_layer(*DRAWING[name])
    result = kdb.Region()
    if index is not None:
        result = kdb.Region(cell.begin_shapes_rec(index))
    if trans is not None:
        result.transform(trans)
    return result.merged()


def loops_of(cell_name):
    for pattern, loops in RING_CELLS.items():
        if fnmatch.fnmatch(cell_name, pattern):
            return loops
    return None


class Ring:
    """One placed ring: its cell, its transformation into the top cell, and the cell that places it."""

    def __init__(self, cell, trans, parent=None, parent_trans=None):
        self.cell, self.trans = cell, trans
        self.parent, self.parent_trans = parent, parent_trans


def find_rings(layout, top):
    """Every ring under top, and top itself when it is one."""
    found = []
    if loops_of(top.name):
        found.append(Ring(top, kdb.ICplxTrans()))
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = layout.cell(iterator.inst_cell().cell_index())
        if loops_of(child.name):
            found.append(Ring(child, iterator.trans() * iterator.inst_trans(),
                              layout.cell(iterator.cell().cell_index()), iterator.trans()))
        iterator.next()
    return found


def closed(piece):
    """None when the region is one polygon with one hole, else what is wrong."""
    polygons = list(piece.each())
    if not polygons:
        return "missing"
    if len(polygons) != 1:
        return f"{len(polygons)} pieces"
    holes = polygons[0].holes()
    if holes != 1:
        return f"{holes} holes"
    return None


def inner_point(piece):
    """A point strictly inside the first polygon of a region."""
    for part in piece.decompose_trapezoids_to_region().each():
        box = part.bbox()
        if box.width() > 1 and box.height() > 1:
            return box.center()
    raise RingCheckError("a shape is too thin to probe")


class Nets:
    """Connectivity of the whole top cell, flattened, for the well potentials.

    The labels of the top cell's own ports are kept apart from those of its
    children before flattening, so that a net is named only by a port.
    """

    def __init__(self, layout, top):
        self.flat = layout.dup()
        cell = self.flat.cell(top.name)
        ports = {}
        for name, pair in LABEL.items():
            source = self.flat.find_layer(*pair)
            ports[name] = self.flat.layer(kdb.LayerInfo(f"harlo_port_{name}"))
            if source is not None:
                cell.shapes(ports[name]).insert(cell.shapes(source))
        cell.flatten(True)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.flat, cell, []))
        layers = {name: self.l2n.make_layer(self.flat.layer(*DRAWING[name]), name) for name in LAYERS}
        layers["ntap"] = layers["tap"] & layers["nsdm"]
        layers["ptap"] = layers["tap"] & layers["psdm"]
        layers["wire_poly"] = layers["poly"] - layers["polyres"]
        for name in ("ntap", "ptap", "wire_poly"):
            self.l2n.register(layers[name], name)
        for name in WIRES:
            self.l2n.connect(layers[name])
        for lower, upper in STACK:
            self.l2n.connect(layers[lower], layers[upper])
        for name, index in ports.items():
            self.l2n.connect(layers[name], self.l2n.make_text_layer(index, f"port_{name}"))
        self.l2n.extract_netlist()
        self.layers = layers

    def net(self, layer, piece):
        net = self.l2n.probe_net(self.layers[layer], inner_point(piece))
        if net is None:
            raise RingCheckError(f"no {layer} net found where one was drawn")
        return net

    def tied(self, net):
        """An n+ tap joins the net to a port of the top cell or to a device terminal."""
        if self.l2n.shapes_of_net(net, self.layers["ntap"], True).is_empty():
            return False
        if net.name:
            return True
        return any(not self.l2n.shapes_of_net(net, self.layers[name], True).is_empty()
                   for name in ("diff", "wire_poly"))


def judge(layout, top, ring, rings, nets):
    """Return (ok, line) for one ring."""
    faults = []
    loops = {}
    for kind in loops_of(ring.cell.name):
        tap = region(layout, ring.cell, "tap", ring.trans) & region(layout, ring.cell, IMPLANT[kind], ring.trans)
        li = region(layout, ring.cell, "li", ring.trans).interacting(tap)
        met1 = region(layout, ring.cell, "met1", ring.trans).interacting(li)
        shut = True
        for name, piece in (("tap", tap), ("li", li), ("met1", met1)):
            fault = closed(piece)
            if fault:
                faults.append(f"{kind} {name} {fault}")
                shut = False
        if shut and closed(tap) is None:
            polygon = next(tap.each())
            hole = kdb.Region(kdb.SimplePolygon(list(polygon.each_point_hole(0))))
            outline = kdb.Region(kdb.SimplePolygon(list(polygon.each_point_hull())))
            loops[kind] = (tap, hole, outline)

    nwell = region(layout, top, "nwell")
    if "n+" in loops:
        tap = loops["n+"][0]
        if not (tap - nwell).is_empty():
            faults.append("n+ tap off the n-well")
    if ring.cell.name.startswith("harlo_dnwring_"):
        deep = region(layout, ring.cell, "dnwell", ring.trans)
        if deep.is_empty():
            faults.append("deep n-well missing")
        else:
            edge = deep.sized(5) - deep.sized(-5)
            if not (edge - nwell).is_empty():
                faults.append("deep n-well edge not covered by the n-well")
    if "p+" in loops:
        faults.extend(wells_in_p_loop(loops["p+"], nwell, nets))

    if len(loops) == len(loops_of(ring.cell.name)):
        hole = min((entry[1] for entry in loops.values()), key=lambda piece: piece.area())
        outline = loops[loops_of(ring.cell.name)[0]][2]
        stray = guarded_diffusion(layout, top, ring, rings, outline) - hole
        if not stray.is_empty():
            faults.append(f"{stray.count()} diffusion pieces outside the hole")

    where = ring.trans.disp
    label = f"{ring.cell.name} at ({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f})"
    if faults:
        return False, f"open ring {label}: {', '.join(faults)}"
    return True, f"closed ring {label}"


def guarded_diffusion(layout, top, ring, rings, outline):
    """The diffusion that the ring guards.

    That is the diffusion of the cell that places the ring which reaches into
    the ring, and also any of it that lies inside no ring at all, because a
    device outside every ring is one that its ring misses.
    """
    if ring.parent is None:
        return region(layout, top, "diff")
    diff = region(layout, ring.parent, "diff", ring.parent_trans)
    boxes = kdb.Region()
    for other in rings:
        boxes.insert(other.cell.bbox().transformed(other.trans))
    return diff.interacting(outline) + diff.not_interacting(boxes.merged())


def wells_in_p_loop(loop, nwell, nets):
    tap, hole, outline = loop
    faults = []
    if not (nwell & tap).is_empty():
        faults.append("n-well over the p+ tap")
    inside = nwell.inside(hole)
    if inside.is_empty():
        return faults
    ring_net = nets().net("ptap", tap)
    shorted = floating = 0
    for polygon in inside.each():
        net = nets().net("nwell", kdb.Region(polygon))
        if net.cluster_id == ring_net.cluster_id:
            shorted += 1
        elif not nets().tied(net):
            floating += 1
    if shorted:
        faults.append(f"{shorted} n-wells at the ring's own potential")
    if floating:
        faults.append(f"{floating} n-wells tied to no port or device")
    return faults


def check(path, top=None, out=sys.stdout):
    """Judge every ring in the file; returns the exit code."""
    try:
        layout, cell = load(path, top)
        rings = find_rings(layout, cell)
        if not rings:
            raise RingCheckError(f"no guard ring cell under {cell.name} in {path}")
        # the connectivity is extracted once, and only when a p+ loop holds a well
        cache = []

        def nets():
            if not cache:
                cache.append(Nets(layout, cell))
            return cache[0]

        lines = [judge(layout, cell, ring, rings, nets) for ring in rings]
    except RingCheckError as error:
        print(f"error  {error}", file=out)
        return 2
    status = 0
    for ok, line in lines:
        print(line, file=out)
        if not ok:
            status = 1
    return status


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: python -m harlo.checks.rings FILE.gds [TOP]", file=sys.stderr)
        return 2
    return check(argv[0], argv[1] if len(argv) == 2 else None)


if __name__ == "__main__":
    sys.exit(main())
