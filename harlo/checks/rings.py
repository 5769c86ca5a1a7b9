"""Guard-ring check on a GDS file (KLayout Python).

    python -m harlo.checks.rings FILE.gds [TOP]

Every instance of a tap ring cell (harlo_ptapring_*, harlo_ntapring_*), and
the top cell itself when it is one, is judged on its own. Its p+ or n+ tap
(tap under the ring's implant), its li and its met1 must each merge into one
polygon with exactly one hole, and all diffusion of the top cell that lies
within the ring's outline must lie inside that hole. One line is printed per
ring, starting with 'closed ring' or 'open ring'. The exit code is 0 when
every ring is closed, 1 when one is open, and 2 when the file cannot be read,
the top cell is missing or no ring is found.
"""

import fnmatch
import sys

import klayout.db as kdb

from ..tech.layers import DRAWING

RING_CELLS = {"harlo_ptapring_*": "psdm", "harlo_ntapring_*": "nsdm"}


class RingCheckError(Exception):
    """The check could not judge the file."""


def load(path, top=None):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RingCheckError(f"cannot read {path}: {error}") from error
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RingCheckError(f"{path} has {len(tops)} top cells; name the one to check")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise RingCheckError(f"{path} has no cell named {top}")
    return layout, cell


def region(layout, cell, name, trans=None):
    index = layout.find_layer(*DRAWING[name])
    result = kdb.Region()
    if index is not None:
        result = kdb.Region(cell.begin_shapes_rec(index))
    if trans is not None:
        result.transform(trans)
    return result.merged()


def implant_of(cell_name):
    for pattern, implant in RING_CELLS.items():
        if fnmatch.fnmatch(cell_name, pattern):
            return implant
    return None


def find_rings(layout, top):
    """(ring cell, transformation into top) for every ring under top, and top itself."""
    found = []
    if implant_of(top.name):
        found.append((top, kdb.ICplxTrans()))
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = layout.cell(iterator.inst_cell().cell_index())
        if implant_of(child.name):
            found.append((child, iterator.trans() * iterator.inst_trans()))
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


def judge(layout, top, ring, trans):
    """Return (ok, line) for one ring."""
    implant = implant_of(ring.name)
    tap = region(layout, ring, "tap", trans) & region(layout, ring, implant, trans)
    faults = []
    for name, piece in (("tap", tap), ("li", region(layout, ring, "li", trans)),
                        ("met1", region(layout, ring, "met1", trans))):
        fault = closed(piece)
        if fault:
            faults.append(f"{name} {fault}")
    if not faults:
        polygon = next(tap.each())
        hole = kdb.Region(kdb.SimplePolygon(list(polygon.each_point_hole(0))))
        outline = kdb.Region(kdb.SimplePolygon(list(polygon.each_point_hull())))
        diff = region(layout, top, "diff") & outline
        stray = diff - hole
        if not stray.is_empty():
            faults.append(f"{stray.count()} diffusion pieces outside the hole")
    where = trans.disp
    label = f"{ring.name} at ({where.x * layout.dbu:.3f}, {where.y * layout.dbu:.3f})"
    if faults:
        return False, f"open ring {label}: {', '.join(faults)}"
    return True, f"closed ring {label}"


def check(path, top=None, out=sys.stdout):
    """Judge every ring in the file; returns the exit code."""
    try:
        layout, cell = load(path, top)
        rings = find_rings(layout, cell)
        if not rings:
            raise RingCheckError(f"no guard ring cell under {cell.name} in {path}")
    except RingCheckError as error:
        print(f"error  {error}", file=out)
        return 2
    status = 0
    for ring, trans in rings:
        ok, line = judge(layout, cell, ring, trans)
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
