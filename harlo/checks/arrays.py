"""Reads the unit pattern back from a built resistor-ratio array (KLayout Python).

    python -m harlo.checks.arrays FILE.gds [TOP]

Each unit is found by its R0 and R1 labels, wherever they sit below the top
cell, and ordered by x. The met1, via and met2 shapes are followed from each
label to the port labels of the top cell; a unit whose R0 and R1 reach DUM is
a dummy, and a unit of leg X must reach Xj at R0 and Xj+1 at R1. The pattern
is printed as the generator takes it, for example 'D A B D'.
"""

import sys

import klayout.db as kdb

from ..tech.layers import DRAWING, LABEL
from . import gds

PORT_LAYERS = ("met1", "met2")


class ArrayReadError(Exception):
    """The file does not read as an array."""


def load(path, top=None):
    return gds.load(path, top, ArrayReadError)


def texts(layout, cell, layer, recursive):
    """(string, x, y) of the texts on a label layer, in top coordinates."""
    index = layout.find_layer(*LABEL[layer])
    if index is None:
        return []
    found = []
    if recursive:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shapes.cell_index() != cell.cell_index():
                point = shapes.trans() * kdb.Point(shape.text.x, shape.text.y)
                found.append((shape.text.string, point.x, point.y))
            shapes.next()
    else:
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.append((shape.text.string, shape.text.x, shape.text.y))
    return found


def region(layout, cell, name):
    index = layout.find_layer(*DRAWING[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def probe(point):
    x, y = point
    return kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))


class Wiring:
    """The met1, via and met2 of the top cell, flattened, with its port labels."""

    def __init__(self, layout, top):
        self.layers = {name: region(layout, top, name) for name in ("met1", "via", "met2")}
        self.ports = [(text, x, y, layer) for layer in PORT_LAYERS
                      for text, x, y in texts(layout, top, layer, recursive=False)]

    def net(self, point):
        """The port names that the met1 at point reaches."""
        reached = {"met1": self.layers["met1"].interacting(probe(point)), "met2": kdb.Region()}
        size = -1
        while size != reached["met1"].count() + reached["met2"].count():
            size = reached["met1"].count() + reached["met2"].count()
            vias = self.layers["via"].interacting(reached["met1"]) + self.layers["via"].interacting(reached["met2"])
            reached = {name: self.layers[name].interacting(vias).merged() + reached[name] for name in reached}
            reached = {name: piece.merged() for name, piece in reached.items()}
        return sorted({text for text, x, y, layer in self.ports
                       if not reached[layer].interacting(probe((x, y))).is_empty()})


def read_units(path, top=None):
    """(x, R0 net, R1 net) of each unit, left to right."""
    layout, cell = load(path, top)
    wiring = Wiring(layout, cell)
    pads = {}
    for text, x, y in texts(layout, cell, "met1", recursive=True):
        if text in ("R0", "R1"):
            pads.setdefault(text, set()).add((x, y))
    starts = sorted(pads.get("R0", ()))
    ends = sorted(pads.get("R1", ()))
    if not starts:
        raise ArrayReadError(f"no unit labels under {cell.name} in {path}")
    if len(starts) != len(ends):
        raise ArrayReadError(f"{len(starts)} R0 labels against {len(ends)} R1 labels")
    units = []
    for (x0, y0), (x1, y1) in zip(starts, ends):
        nets = []
        for point in ((x0, y0), (x1, y1)):
            reached = wiring.net(point)
            if len(reached) != 1:
                raise ArrayReadError(f"unit at x = {x0 / 1000:.3f} um reaches ports {reached} "
                                     f"at ({point[0] / 1000:.3f}, {point[1] / 1000:.3f})")
            nets.append(reached[0])
        units.append((x0, nets[0], nets[1]))
    return units


def split(net):
    """('A', 3) for A3; None for a name that is no leg node."""
    if len(net) < 2 or not ("A" <= net[0] <= "Z") or not net[1:].isdigit():
        return None
    return net[0], int(net[1:])


def pattern_of(units):
    """The pattern string of the units, checking that each leg runs X0, X1, ... left to right."""
    letters = []
    reached = {}
    for x, r0, r1 in units:
        if r0 == r1 == "DUM":
            letters.append("D")
            continue
        start, end = split(r0), split(r1)
        if start is None or end is None or start[0] != end[0] or end[1] != start[1] + 1:
            raise ArrayReadError(f"unit at x = {x / 1000:.3f} um runs from {r0} to {r1}")
        leg, j = start
        if reached.get(leg, 0) != j:
            raise ArrayReadError(f"unit at x = {x / 1000:.3f} um starts at {r0}, after "
                                 f"{leg}{reached.get(leg, 0)}")
        reached[leg] = j + 1
        letters.append(leg)
    return " ".join(letters)


def read_pattern(path, top=None):
    return pattern_of(read_units(path, top))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: python -m harlo.checks.arrays FILE.gds [TOP]", file=sys.stderr)
        return 2
    try:
        print(read_pattern(argv[0], argv[1] if len(argv) == 2 else None))
    except ArrayReadError as error:
        print(f"error  {error}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
