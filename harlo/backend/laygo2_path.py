"""The laygo2 path: laygo2 grids, templates and database, translated to klayout.db for GDS."""

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design, Library, TemplateLibrary
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect, Text
from laygo2.object.template import NativeInstanceTemplate
from laygo2.util.transform import Mt

from . import base
from .klayout_path import DBU, KDB_TRANS, KlayoutCanvas
from ..tech import layers

PURPOSES = ("drawing", "pin", "label")


def whole(value, what):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"{what} {value!r} is not whole")
    return int(value)


def purpose_of(layer_name, gds_layer):
    """The purpose under which layer_name maps to gds_layer."""
    for purpose in PURPOSES:
        try:
            if layers.gds(layer_name, purpose) == tuple(gds_layer):
                return purpose
        except ValueError:
            continue
    raise ValueError(f"GDS layer {gds_layer} is no purpose of layer '{layer_name}'")


def box_of(obj):
    """An object's bounding box as (x0, y0, x1, y1) in nanometres."""
    (x0, y0), (x1, y1) = obj.bbox
    return int(x0), int(y0), int(x1), int(y1)


def place_box(instance, box):
    """A child's box as seen in the parent, through the instance's laygo2 transform."""
    corners = np.array([[box[0], box[1]], [box[2], box[3]]]) @ Mt(instance.transform).T + instance.xy
    (x0, y0), (x1, y1) = corners.min(axis=0), corners.max(axis=0)
    return int(x0), int(y0), int(x1), int(y1)


class Laygo2Grid:
    """A laygo2 placement grid with the pitch and phy() of HARLO's own grid."""

    def __init__(self, pitch_x, pitch_y):
        if pitch_x <= 0 or pitch_y <= 0:
            raise ValueError("a placement grid needs positive pitches")
        self.pitch = (int(pitch_x), int(pitch_y))
        self.grid = PlacementGrid(
            name="placement",
            vgrid=OneDimGrid(name="placement_x", scope=[0, self.pitch[0]], elements=[0]),
            hgrid=OneDimGrid(name="placement_y", scope=[0, self.pitch[1]], elements=[0]),
        )

    def check(self, mn):
        # laygo2 rounds a fractional index to the nearest grid point without a word
        m, n = mn
        return [whole(m, "grid index"), whole(n, "grid index")]

    def phy(self, mn):
        x, y = self.grid[self.check(mn)]
        return int(x), int(y)

    def mn(self, xy):
        m, n = self.grid.mn[[int(xy[0]), int(xy[1])]]
        if m is None or n is None:
            raise ValueError(f"point {tuple(xy)!r} is off the placement grid {self.pitch}")
        return int(m), int(n)


class Laygo2Canvas(base.Canvas):
    backend = "laygo2"

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.design = Design(name=name, libname=layout.library.name)
        layout.library.append(self.design)

    def _rect(self, gds_layer, box, layer_name):
        layer = [layer_name, purpose_of(layer_name, gds_layer)]
        self.design.append(Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=layer))

    def _pin(self, net, layer_name, box):
        # fail here on a layer with no pin or label purpose
        layers.gds(layer_name, "pin")
        layers.gds(layer_name, "label")
        # laygo2 keys every element of a design by name, and a net may have many pin shapes
        index = len(self.design.pins)
        key = f"{net}.{index}"
        while key in self.design.elements:
            index += 1
            key = f"{net}.{index}"
        self.design.append(Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer_name, "pin"],
                               name=key, netname=net))

    def _label(self, text, gds_layer, x, y, layer_name):
        layer = [layer_name, purpose_of(layer_name, gds_layer)]
        self.design.append(Text(xy=[x, y], layer=layer, text=text))

    def _place(self, child, mn, transform, name):
        if self.layout.cells.get(child.name) is not child:
            raise TypeError(f"cell '{child.name}' was not drawn in layout '{self.layout.name}'")
        template = self.layout.template(child)
        grid = self.layout.placement_grid
        instance = template.generate(name=name, transform=transform)
        self.design.place(inst=instance, grid=grid.grid, mn=grid.check(mn))
        return int(instance.xy[0]), int(instance.xy[1])

    def bbox(self, layer_names=None):
        return self.layout.design_bbox(self.design, layer_names)

    def pins(self):
        ports = {}
        for pin in self.design.pins.values():
            ports.setdefault(pin.netname, []).append((str(pin.layer[0]), box_of(pin)))
        return ports


class Laygo2Layout(base.Layout):
    backend = "laygo2"

    def __init__(self, name="harlo"):
        self.library = Library(name=name)
        self.templates = TemplateLibrary(name=name)
        # cells that take the klayout.db path
        self.kdb = kdb.Layout()
        self.kdb.dbu = DBU
        self.fallback_reasons = {}
        super().__init__(name)

    def _placement_grid(self, pitch_x, pitch_y):
        return Laygo2Grid(pitch_x, pitch_y)

    def _cell(self, name, fallback_reason):
        if fallback_reason:
            self.fallback_reasons[name] = fallback_reason
            return KlayoutCanvas(self, name)
        return Laygo2Canvas(self, name)

    def template(self, child):
        """The child as a laygo2 template, rebuilt so that it shows the child as drawn now."""
        box = child.bbox()
        bbox = [[0, 0], [0, 0]] if box is None else [[box[0], box[1]], [box[2], box[3]]]
        if isinstance(child, Laygo2Canvas):
            pins = dict(child.design.pins)
        else:
            pins = {}
            for net, shapes in child.pins().items():
                for index, (layer_name, (x0, y0, x1, y1)) in enumerate(shapes):
                    pins[f"{net}.{index}"] = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer_name, "pin"],
                                                 name=f"{net}.{index}", netname=net)
        template = NativeInstanceTemplate(libname=self.library.name, cellname=child.name, bbox=bbox, pins=pins)
        self.templates.elements.pop(child.name, None)
        self.templates.append(template)
        return template

    def cell_bbox(self, name, layer_names):
        canvas = self.cells.get(name)
        if canvas is None:
            raise KeyError(f"no cell '{name}' in layout '{self.name}'")
        return canvas.bbox(layer_names)

    def design_bbox(self, design, layer_names=None):
        if layer_names is not None:
            wanted = set(layer_names)
            for name in wanted:
                layers.gds(name)
        boxes = []
        for rect in design.rects.values():
            name, purpose = (str(v) for v in rect.layer)
            if layer_names is None or (purpose == "drawing" and name in wanted):
                boxes.append(box_of(rect))
        # pin shapes and labels sit on purposes that no layer name selects
        if layer_names is None:
            boxes.extend(box_of(pin) for pin in design.pins.values())
            boxes.extend(box_of(text) for text in design.texts.values())
        for instance in design.instances.values():
            inner = self.cell_bbox(instance.cellname, layer_names)
            if inner is not None:
                boxes.append(place_box(instance, inner))
        return base.union_box(boxes)

    def to_klayout(self):
        # start from a copy of the klayout.db cells, so designs can instantiate them by name
        out = self.kdb.dup()
        out.dbu = DBU
        designs = list(self.library.elements.values())
        kcells = {design.name: out.create_cell(design.name) for design in designs}
        for design in designs:
            self._translate(design, kcells[design.name], out)
        return out

    def _translate(self, design, kcell, out):
        known = set(design.rects) | set(design.pins) | set(design.texts) | set(design.instances)
        unknown = [name for name in design.elements if name not in known]
        if unknown:
            raise ValueError(f"design '{design.name}' holds objects with no translation: {unknown}")

        for rect in design.rects.values():
            name, purpose = (str(v) for v in rect.layer)
            kcell.shapes(out.layer(*layers.gds(name, purpose))).insert(kdb.Box(*box_of(rect)))

        for text in design.texts.values():
            name, purpose = (str(v) for v in text.layer)
            x, y = (int(v) for v in text.xy)
            kcell.shapes(out.layer(*layers.gds(name, purpose))).insert(kdb.Text(text.text, kdb.Trans(x, y)))

        for pin in design.pins.values():
            name, purpose = (str(v) for v in pin.layer)
            box = box_of(pin)
            kcell.shapes(out.layer(*layers.gds(name, purpose))).insert(kdb.Box(*box))
            x = (box[0] + box[2]) // 2
            y = (box[1] + box[3]) // 2
            kcell.shapes(out.layer(*layers.gds(name, "label"))).insert(kdb.Text(pin.netname, kdb.Trans(x, y)))

        for instance in design.instances.values():
            if instance.shape is not None:
                raise ValueError(f"instance '{instance.name}' in '{design.name}' is an array, which is not translated")
            child = out.cell(instance.cellname)
            if child is None:
                raise ValueError(f"instance '{instance.name}' in '{design.name}' refers to missing cell "
                                 f"'{instance.cellname}'")
            rot, mirror = KDB_TRANS[instance.transform]
            x, y = (int(v) for v in instance.xy)
            kcell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(rot, mirror, x, y)))
