"""The klayout.db path: HARLO's own grid classes, shapes straight into klayout.db."""

import klayout.db as kdb

from . import base
from .placement import PlacementGrid
from ..tech import layers

DBU = 0.001

# klayout.db rotation code and mirror flag of each transform
KDB_TRANS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


class KlayoutCanvas(base.Canvas):
    backend = "klayout"

    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.kcell = layout.kdb.create_cell(name)
        self._pins = {}

    def _layer(self, gds_layer):
        return self.layout.kdb.layer(gds_layer[0], gds_layer[1])

    def _rect(self, gds_layer, box, layer_name):
        self.kcell.shapes(self._layer(gds_layer)).insert(kdb.Box(*box))

    def _pin(self, net, layer_name, box):
        self.kcell.shapes(self._layer(layers.gds(layer_name, "pin"))).insert(kdb.Box(*box))
        x = (box[0] + box[2]) // 2
        y = (box[1] + box[3]) // 2
        self._label(net, layers.gds(layer_name, "label"), x, y, layer_name)
        self._pins.setdefault(net, []).append((layer_name, box))

    def _label(self, text, gds_layer, x, y, layer_name):
        self.kcell.shapes(self._layer(gds_layer)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def _place(self, child, mn, transform, name):
        if not isinstance(child, KlayoutCanvas):
            raise TypeError(f"cell '{child.name}' was not drawn on the klayout.db path")
        x, y = self.layout.placement_grid.phy(mn)
        rot, mirror = KDB_TRANS[transform]
        self.kcell.insert(kdb.CellInstArray(child.kcell.cell_index(), kdb.Trans(rot, mirror, x, y)))
        return x, y

    def bbox(self, layer_names=None):
        if layer_names is None:
            box = self.kcell.bbox()
        else:
            box = kdb.Box()
            for name in layer_names:
                index = self.layout.kdb.find_layer(*layers.gds(name))
                if index is not None:
                    box += self.kcell.bbox(index)
        if box.empty():
            return None
        return (box.left, box.bottom, box.right, box.top)

    def pins(self):
        return {net: list(shapes) for net, shapes in self._pins.items()}


class KlayoutLayout(base.Layout):
    backend = "klayout"

    def __init__(self, name="harlo"):
        self.kdb = kdb.Layout()
        self.kdb.dbu = DBU
        super().__init__(name)

    def _placement_grid(self, pitch_x, pitch_y):
        return PlacementGrid(pitch_x, pitch_y)

    def _cell(self, name, fallback_reason):
        return KlayoutCanvas(self, name)

    def to_klayout(self):
        return self.kdb
