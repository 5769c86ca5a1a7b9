import os
from collections import Counter

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Instance
from laygo2.util.transform import Mt

from harlo import backend
from harlo.backend import base
from harlo.backend.klayout_path import KDB_TRANS
from harlo.build import build_cell, build_transistor, families
from harlo.primitives import guarded, rings
from harlo.tech.pitches import PLACEMENT
from harlo.templates import mos

COMPOSITE = "harlo_test_composite"
PX, PY = PLACEMENT["x"], PLACEMENT["y"]
PATHS = ("laygo2", "klayout")


def read_gds(path, top):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no GDS file {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell(top)
    if cell is None:
        raise LookupError(f"{path} has no cell '{top}'")
    return layout, cell


def flat_layers(layout, cell):
    """{(layer, datatype): layer index} of the layers holding shapes in the cell."""
    found = {}
    for index in layout.layer_indexes():
        if not cell.shapes(index).is_empty():
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = index
    return found


def flat_texts(layout, cell, layer_indexes):
    texts = Counter()
    for (layer, datatype), index in layer_indexes.items():
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            texts[(layer, datatype, text.string, text.x, text.y, str(text.trans))] += 1
    return texts


def gds_differences(path_a, path_b, top):
    """Differences between the flattened top cells of two GDS files; empty when they match."""
    layout_a, top_a = read_gds(path_a, top)
    layout_b, top_b = read_gds(path_b, top)
    differences = []
    if abs(layout_a.dbu - layout_b.dbu) > 1e-12:
        differences.append(f"dbu {layout_a.dbu} against {layout_b.dbu}")
    top_a.flatten(True)
    top_b.flatten(True)
    layers_a = flat_layers(layout_a, top_a)
    layers_b = flat_layers(layout_b, top_b)

    for pair in sorted(set(layers_a) | set(layers_b)):
        name = f"{pair[0]}/{pair[1]}"
        if pair not in layers_b:
            differences.append(f"layer {name} only in {path_a}")
        if pair not in layers_a:
            differences.append(f"layer {name} only in {path_b}")
        region_a = kdb.Region(top_a.shapes(layers_a[pair])) if pair in layers_a else kdb.Region()
        region_b = kdb.Region(top_b.shapes(layers_b[pair])) if pair in layers_b else kdb.Region()
        xor = region_a ^ region_b
        if not xor.is_empty():
            differences.append(f"layer {name}: xor of {xor.count()} polygons, area {xor.area()} dbu2")
        if region_a.count() != region_b.count():
            differences.append(f"layer {name}: {region_a.count()} shapes against {region_b.count()}")

    texts_a = flat_texts(layout_a, top_a, layers_a)
    texts_b = flat_texts(layout_b, top_b, layers_b)
    for text in sorted((texts_a - texts_b).elements()):
        differences.append(f"text {text} only in {path_a}")
    for text in sorted((texts_b - texts_a).elements()):
        differences.append(f"text {text} only in {path_b}")
    return differences


def hierarchy(path, top):
    """{cell: sorted [(child, transformation)]} of the top cell and everything below it."""
    layout, cell = read_gds(path, top)
    tree = {}
    for index in [cell.cell_index()] + list(cell.called_cells()):
        parent = layout.cell(index)
        tree[parent.name] = sorted((layout.cell(inst.cell_index).name, str(inst.trans))
                                   for inst in parent.each_inst())
    return tree


def assert_same_gds(path_a, path_b, top):
    differences = gds_differences(path_a, path_b, top)
    assert not differences, "\n".join(differences)
    assert hierarchy(path_a, top) == hierarchy(path_b, top)


def write_both(tmp_path, build, top):
    """Build through both paths, write both GDS files and return their paths with the layouts."""
    files, layouts = {}, {}
    for name in PATHS:
        layout = build(name)
        directory = tmp_path / name
        directory.mkdir(exist_ok=True)
        files[name] = directory / f"{top}.gds"
        layout.write_gds(files[name], top=top)
        layouts[name] = layout
    return files, layouts


# size grid

GRID = [(draw, size, subckt(*size).name) for sizes, draw, subckt in families() for size in sizes]


@pytest.mark.parametrize("draw, size, top", GRID, ids=[top for draw, size, top in GRID])
def test_grid_cell_paths_match(tmp_path, draw, size, top):
    def build(name):
        layout, cell = build_cell(draw, size, name)
        assert cell.name == top
        return layout

    files, layouts = write_both(tmp_path, build, top)
    assert set(layouts["laygo2"].paths.values()) == {"laygo2"}
    assert set(layouts["klayout"].paths.values()) == {"klayout"}
    assert_same_gds(files["laygo2"], files["klayout"], top)
    for name in layouts["klayout"].cells:
        laygo2_cell, klayout_cell = layouts["laygo2"].get(name), layouts["klayout"].get(name)
        assert laygo2_cell.bbox() == klayout_cell.bbox()
        assert laygo2_cell.pins() == klayout_cell.pins()


# flipped and mirrored instances

def build_composite(name):
    layout = backend.new_layout(backend=name)
    device = mos.draw(layout, "nfet", 2, 1, 4)
    # guarded.draw returns the cell first, then its ring
    nested = guarded.draw(layout, "pfet", 0.42, 0.5, 1)[0]
    ring = rings.draw(layout, "p", 20000, 12000)
    top = layout.cell(COMPOSITE)
    top.place(ring, (0, 0), name="RING")
    spots = {"R0": (2, 2), "MX": (2, 12), "MY": (20, 2), "R180": (20, 12)}
    for transform, mn in spots.items():
        placement = top.place(device, mn, transform, name=f"M{transform}")
        top.export_pins(placement, ("G",))
    top.place(nested, (30, 20), "MX", name="NESTED_MX")
    top.place(nested, (40, 4), "R180", name="NESTED_R180")
    top.label("VSS", "met1", 100, -205)
    return layout


def test_composite_paths_match(tmp_path):
    files, layouts = write_both(tmp_path, build_composite, COMPOSITE)
    assert set(layouts["laygo2"].paths.values()) == {"laygo2"}
    assert_same_gds(files["laygo2"], files["klayout"], COMPOSITE)
    top_laygo2, top_klayout = layouts["laygo2"].get(COMPOSITE), layouts["klayout"].get(COMPOSITE)
    assert top_laygo2.bbox() == top_klayout.bbox()
    assert top_laygo2.bbox(("diff", "poly")) == top_klayout.bbox(("diff", "poly"))
    assert top_laygo2.pins() == top_klayout.pins()
    assert len(top_laygo2.pins()["G"]) == 4


def test_composite_uses_laygo2_objects():
    layout = build_composite("laygo2")
    design = layout.get(COMPOSITE).design
    assert isinstance(design, Design)
    assert layout.library[COMPOSITE] is design
    transforms = {instance.name: instance.transform for instance in design.instances.values()}
    assert transforms["MMX"] == "MX" and transforms["MMY"] == "MY" and transforms["MR180"] == "R180"
    assert all(isinstance(instance, Instance) for instance in design.instances.values())
    assert set(layout.templates.keys()) >= {"harlo_nfet_w2_l1_nf4_dev", "harlo_pfet_w0p42_l0p5_nf1"}
    assert layout.placement_grid.pitch == (PX, PY)
    assert layout.placement_grid.phy((3, -2)) == (3 * PX, -2 * PY)
    assert layout.placement_grid.mn((3 * PX, -2 * PY)) == (3, -2)
    with pytest.raises(ValueError):
        layout.placement_grid.phy((1.5, 0))
    with pytest.raises(ValueError):
        layout.placement_grid.mn((PX + 1, 0))


@pytest.mark.parametrize("transform", base.TRANSFORMS)
def test_transform_tables_agree(transform):
    x, y = 3, 7
    rot, mirror = KDB_TRANS[transform]
    moved = kdb.Trans(rot, mirror, 0, 0) * kdb.Point(x, y)
    assert (moved.x, moved.y) == base.transform_point(transform, x, y)
    assert tuple(int(v) for v in Mt(transform) @ np.array([x, y])) == base.transform_point(transform, x, y)


@pytest.mark.parametrize("name", PATHS)
def test_mirrored_bbox(tmp_path, name):
    layout = backend.new_layout(backend=name)
    device = mos.draw(layout, "nfet", 2, 1, 4)
    inner = device.bbox()
    poly = device.bbox(("poly",))
    # the device is asymmetric about both axes, so every transform moves its box
    assert inner[1] != -inner[3] and inner[0] != -inner[2]
    mn = (3, 5)
    seen = {}
    for transform in base.TRANSFORMS:
        cell = layout.cell(f"harlo_test_one_{transform}")
        placement = cell.place(device, mn, transform)
        origin = cell.grid_point(mn)
        assert placement.xy == origin == (3 * PX, 5 * PY)
        expected = base.transform_box(transform, inner, origin)
        assert cell.bbox() == expected
        assert cell.bbox(("poly",)) == base.transform_box(transform, poly, origin)
        seen[transform] = expected

    assert seen["MX"] == (seen["R0"][0], 2 * 5 * PY - seen["R0"][3], seen["R0"][2], 2 * 5 * PY - seen["R0"][1])
    assert len(set(seen.values())) == 4

    # the boxes survive the translation to klayout.db
    out = layout.to_klayout()
    for transform, expected in seen.items():
        box = out.cell(f"harlo_test_one_{transform}").bbox()
        assert (box.left, box.bottom, box.right, box.top) == expected


# the xor helper itself

def moved_copy(source, target, cell_name, layer, dx, dy):
    layout = kdb.Layout()
    layout.read(str(source))
    shapes = layout.cell(cell_name).shapes(layout.layer(*layer))
    box = next(shapes.each(kdb.Shapes.SBoxes))
    box.box = box.box.moved(dx, dy)
    layout.write(str(target))


@pytest.fixture
def small_gds(tmp_path):
    layout, cell = build_transistor("nfet", 0.42, 0.5, 1, "klayout")[:2]
    path = tmp_path / "reference.gds"
    layout.write_gds(path, top=cell.name)
    return path, cell.name


@pytest.mark.parametrize("dx, dy", [(5, 0), (0, -5)])
def test_xor_sees_a_5nm_move(tmp_path, small_gds, dx, dy):
    reference, top = small_gds
    moved = tmp_path / "moved.gds"
    moved_copy(reference, moved, top + "_dev", (65, 20), dx, dy)
    for first, second in ((reference, moved), (moved, reference)):
        differences = gds_differences(first, second, top)
        assert any(d.startswith("layer 65/20: xor") for d in differences), differences
        assert len(differences) == 1, differences


def test_xor_of_a_flattened_copy_is_empty(tmp_path, small_gds):
    # the same geometry written as another file, with the hierarchy flattened
    reference, top = small_gds
    flat = tmp_path / "flat.gds"
    layout = kdb.Layout()
    layout.read(str(reference))
    layout.cell(top).flatten(True)
    layout.write(str(flat))
    assert hierarchy(flat, top) == {top: []}
    assert gds_differences(reference, flat, top) == []
    assert gds_differences(flat, reference, top) == []


def test_xor_fails_on_missing_file(tmp_path, small_gds):
    reference, top = small_gds
    missing = tmp_path / "missing.gds"
    with pytest.raises(FileNotFoundError):
        gds_differences(reference, missing, top)
    with pytest.raises(FileNotFoundError):
        gds_differences(missing, reference, top)


def test_xor_fails_on_missing_top_cell(small_gds):
    reference, top = small_gds
    with pytest.raises(LookupError):
        gds_differences(reference, reference, "harlo_no_such_cell")


def test_xor_sees_a_layer_in_one_file_only(tmp_path, small_gds):
    reference, top = small_gds
    extra = tmp_path / "extra.gds"
    layout = kdb.Layout()
    layout.read(str(reference))
    layout.cell(top).shapes(layout.layer(235, 4)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(extra))
    for first, second in ((reference, extra), (extra, reference)):
        differences = gds_differences(first, second, top)
        assert f"layer 235/4 only in {extra}" in differences, differences


def test_xor_sees_a_missing_label(tmp_path, small_gds):
    reference, top = small_gds
    stripped = tmp_path / "stripped.gds"
    layout = kdb.Layout()
    layout.read(str(reference))
    shapes = layout.cell(top).shapes(layout.layer(68, 5))
    shapes.erase(next(shapes.each(kdb.Shapes.STexts)))
    layout.write(str(stripped))
    for first, second in ((reference, stripped), (stripped, reference)):
        differences = gds_differences(first, second, top)
        assert len(differences) == 1 and differences[0].startswith("text (68, 5,"), differences


# cells that take the klayout.db path inside a laygo2 layout

def build_with_fallback(name, fallback):
    layout = backend.new_layout(backend=name)
    reason = "drawn on klayout.db in this test" if fallback else None
    inner = layout.cell("harlo_test_fallback_inner", fallback_reason=reason)
    inner.rect("met2", (0, 0, 400, 1300))
    outer = layout.cell("harlo_test_fallback", fallback_reason=reason)
    outer.rect("met1", (0, 0, 1000, 300))
    outer.pin("A", "met1", (0, 400, 600, 700))
    outer.label("NOTE", "li", 50, 150)
    outer.place(inner, (1, 0), "MY", name="INNER")
    top = layout.cell("harlo_test_fallback_top")
    top.place(outer, (0, 0), "R0")
    top.place(outer, (4, 2), "MX")
    top.place(outer, (8, 0), "R180")
    top.export_pins(top.placements[1], ("A",))
    top.rect("met1", (0, -500, 8000, -300))
    return layout


def test_fallback_cell_in_a_laygo2_layout(tmp_path):
    layout = build_with_fallback("laygo2", fallback=True)
    assert layout.backend == "laygo2"
    assert layout.paths == {
        "harlo_test_fallback_inner": "klayout",
        "harlo_test_fallback": "klayout",
        "harlo_test_fallback_top": "laygo2",
    }
    assert layout.fallback_reasons["harlo_test_fallback"] == "drawn on klayout.db in this test"
    assert "harlo_test_fallback" not in layout.library.keys()
    assert layout.library["harlo_test_fallback_top"].instances

    # the fallback cell on its own
    alone = tmp_path / "fallback.gds"
    layout.write_gds(alone, top="harlo_test_fallback")
    assert set(hierarchy(alone, "harlo_test_fallback")) == {"harlo_test_fallback", "harlo_test_fallback_inner"}

    # instantiated by the laygo2 cell, against the same cells drawn on the klayout.db path
    files, layouts = {}, {"laygo2": layout, "klayout": build_with_fallback("klayout", fallback=False)}
    for name, built in layouts.items():
        files[name] = tmp_path / f"{name}_top.gds"
        built.write_gds(files[name], top="harlo_test_fallback_top")
    assert_same_gds(files["laygo2"], files["klayout"], "harlo_test_fallback_top")
    assert hierarchy(files["laygo2"], "harlo_test_fallback_top")["harlo_test_fallback_top"] == [
        ("harlo_test_fallback", f"m0 {4 * PX},{2 * PY}"),
        ("harlo_test_fallback", "r0 0,0"),
        ("harlo_test_fallback", f"r180 {8 * PX},0"),
    ]
    top_laygo2 = layout.get("harlo_test_fallback_top")
    top_klayout = layouts["klayout"].get("harlo_test_fallback_top")
    assert top_laygo2.bbox() == top_klayout.bbox()
    assert top_laygo2.bbox(("met2",)) == top_klayout.bbox(("met2",))
    assert top_laygo2.pins() == top_klayout.pins() == {"A": [("met1", (4 * PX, 2 * PY - 700, 4 * PX + 600, 2 * PY - 400))]}
