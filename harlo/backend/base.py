"""The drawing interface that every HARLO generator draws through."""

from abc import ABC, abstractmethod

from ..tech import layers
from ..tech.pitches import PLACEMENT

# instance orientations: R0, mirror about the x axis (y -> -y), mirror about
# the y axis (x -> -x), and a half turn
TRANSFORMS = ("R0", "MX", "MY", "R180")


def transform_point(transform, x, y):
    if transform == "R0":
        return x, y
    if transform == "MX":
        return x, -y
    if transform == "MY":
        return -x, y
    if transform == "R180":
        return -x, -y
    raise ValueError(f"unknown transform '{transform}', expected one of {TRANSFORMS}")


def transform_box(transform, box, offset=(0, 0)):
    x0, y0 = transform_point(transform, box[0], box[1])
    x1, y1 = transform_point(transform, box[2], box[3])
    dx, dy = offset
    return (min(x0, x1) + dx, min(y0, y1) + dy, max(x0, x1) + dx, max(y0, y1) + dy)


def union_box(boxes):
    boxes = [b for b in boxes if b is not None]
    if not boxes:
        return None
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def check_box(box):
    if len(box) != 4:
        raise ValueError(f"a box needs four coordinates, got {box!r}")
    x0, y0, x1, y1 = (int(v) for v in box)
    if any(int(v) != v for v in box):
        raise ValueError(f"box {box!r} is not in whole nanometres")
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"box {box!r} is empty or inverted")
    return x0, y0, x1, y1


class Placement:
    """A child cell placed in a parent, with its position and orientation."""

    def __init__(self, child, xy, transform, name):
        self.child = child
        self.xy = (int(xy[0]), int(xy[1]))
        self.transform = transform
        self.name = name

    def box(self, box):
        return transform_box(self.transform, box, self.xy)

    def bbox(self, layer_names=None):
        inner = self.child.bbox(layer_names)
        return None if inner is None else self.box(inner)

    def pins(self):
        return {net: [(layer, self.box(box)) for layer, box in shapes]
                for net, shapes in self.child.pins().items()}


class Canvas(ABC):
    """One cell being drawn. Coordinates are integers in nanometres."""

    backend = ""

    def __init__(self, layout, name):
        self.layout = layout
        self.name = name
        self.placements = []

    def rect(self, layer, box):
        box = check_box(box)
        self._rect(layers.gds(layer), box, layer)
        return box

    def pin(self, net, layer, box):
        """A port shape on metal: drawing, pin purpose and a label at its centre."""
        box = check_box(box)
        self._rect(layers.gds(layer), box, layer)
        self._pin(net, layer, box)
        return box

    def label(self, text, layer, x, y):
        self._label(text, layers.gds(layer, "label"), int(x), int(y), layer)

    def grid_point(self, mn):
        return self.layout.placement_grid.phy(mn)

    def place(self, child, mn, transform="R0", name=None):
        """Place child with its origin on placement-grid point mn."""
        if transform not in TRANSFORMS:
            raise ValueError(f"unknown transform '{transform}', expected one of {TRANSFORMS}")
        taken = {placement.name for placement in self.placements}
        if name is None:
            index = len(self.placements)
            while f"I{index}" in taken:
                index += 1
            name = f"I{index}"
        elif name in taken:
            raise ValueError(f"cell '{self.name}' already has an instance named '{name}'")
        xy = self._place(child, mn, transform, name)
        placement = Placement(child, xy, transform, name)
        self.placements.append(placement)
        return placement

    def export_pins(self, placement, nets=None):
        """Copy the pin shapes of a placed child into this cell as its own ports."""
        for net, shapes in placement.pins().items():
            if nets is not None and net not in nets:
                continue
            for layer, box in shapes:
                self.pin(net, layer, box)

    @abstractmethod
    def _rect(self, gds_layer, box, layer_name):
        ...

    @abstractmethod
    def _pin(self, net, layer_name, box):
        ...

    @abstractmethod
    def _label(self, text, gds_layer, x, y, layer_name):
        ...

    @abstractmethod
    def _place(self, child, mn, transform, name):
        """Add the instance and return its origin in nanometres."""

    @abstractmethod
    def bbox(self, layer_names=None):
        """Bounding box of the cell's shapes on the named layers (all if None), children included."""

    @abstractmethod
    def pins(self):
        """This cell's own ports: {net: [(layer, box), ...]}."""


class Layout(ABC):
    """A library of cells drawn through one backend and written to GDS by klayout.db."""

    backend = ""

    def __init__(self, name="harlo"):
        self.name = name
        self.cells = {}
        self.paths = {}
        self.placement_grid = self._placement_grid(PLACEMENT["x"], PLACEMENT["y"])

    def cell(self, name, fallback_reason=None):
        """A new cell. fallback_reason marks a cell that must take the klayout.db path."""
        if name in self.cells:
            raise ValueError(f"cell '{name}' is drawn twice")
        canvas = self._cell(name, fallback_reason)
        self.cells[name] = canvas
        self.paths[name] = canvas.backend
        return canvas

    def get(self, name):
        return self.cells.get(name)

    @abstractmethod
    def _placement_grid(self, pitch_x, pitch_y):
        ...

    @abstractmethod
    def _cell(self, name, fallback_reason):
        ...

    @abstractmethod
    def to_klayout(self):
        """The whole library as a klayout.db.Layout."""

    def write_gds(self, path, top=None):
        """Write the library, or only top and what it instantiates, to a GDS file."""
        layout = self.to_klayout()
        options = None
        if top is not None:
            import klayout.db as kdb
            cell = layout.cell(top)
            if cell is None:
                raise ValueError(f"no cell '{top}' to write")
            options = kdb.SaveLayoutOptions()
            options.select_cell(cell.cell_index())
        if options is None:
            layout.write(str(path))
        else:
            layout.write(str(path), options)
        return path
