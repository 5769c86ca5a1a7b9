import os
import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as kdb
import pytest

from harlo import backend, netlist
from harlo.build import grid_cells
from harlo.sizes import ISOLATED
from harlo.primitives import dnwring, guarded, rings
from harlo.tech.layers import DRAWING, LABEL
from harlo.tech.rules import GENERATOR, RULES
from harlo.templates import mos

from test_netlist import devices
from test_templates import off_grid
from tools import extract, floating_nodes

PATCHES = {
    "ring_gap_dnw_nwell": "tests/faults/ring_gap_dnw_nwell.patch",
    "ring_gap_dnw_ptap": "tests/faults/ring_gap_dnw_ptap.patch",
}


def isolated_gds(w, l, nf, path="klayout"):
    layout = backend.new_layout(backend=path)
    cell = dnwring.draw_isolated(layout, w, l, nf)
    return layout, cell, layout.to_klayout()


def region(out, cell, name):
    return kdb.Region(cell.begin_shapes_rec(out.layer(*DRAWING[name]))).merged()


def closed(piece):
    """None when the region is one polygon with one hole, else what is wrong."""
    polygons = list(piece.each())
    if len(polygons) != 1:
        return f"{len(polygons)} pieces"
    if polygons[0].holes() != 1:
        return f"{polygons[0].holes()} holes"
    return None


def uncovered_edge(out, cell):
    """The part of the band from 0.4 um outside to 1.03 um inside the deep n-well edge with no n-well."""
    dnwell = region(out, cell, "dnwell")
    band = dnwell.sized(RULES["nwell.5"]) - dnwell.sized(-RULES["nwell.6"])
    return band - region(out, cell, "nwell")


def ring_parts(out, ring):
    """{(kind, layer): region} of the two tap rings of a deep n-well ring cell."""
    tap = region(out, ring, "tap")
    parts = {}
    for kind, implant in (("p", "psdm"), ("n", "nsdm")):
        own = tap & region(out, ring, implant)
        parts[(kind, "tap")] = own
        parts[(kind, "implant")] = region(out, ring, implant)
        for layer in ("li", "met1"):
            parts[(kind, layer)] = region(out, ring, layer).interacting(own)
    return parts


def ring_of(out, cell):
    [ring] = [out.cell(index) for index in out.cell(cell.name).called_cells()
              if out.cell(index).name.startswith("harlo_dnwring_")]
    return ring


# ring geometry of the grid cells


@pytest.mark.parametrize("w, l, nf", ISOLATED)
def test_tap_rings_closed(w, l, nf):
    layout, cell, out = isolated_gds(w, l, nf)
    ring = ring_of(out, cell)
    parts = ring_parts(out, ring)
    for kind in ("p", "n"):
        for layer in ("tap", "li", "met1"):
            assert closed(parts[(kind, layer)]) is None, (kind, layer)
    # no tap, li or met1 beyond the two rings
    for layer in ("tap", "li", "met1"):
        assert region(out, ring, layer).count() == 2, layer
    assert region(out, ring, "diff").is_empty() and region(out, ring, "poly").is_empty()


@pytest.mark.parametrize("w, l, nf", ISOLATED)
def test_nwell_covers_deep_nwell_edge(w, l, nf):
    layout, cell, out = isolated_gds(w, l, nf)
    ring = ring_of(out, cell)
    assert uncovered_edge(out, ring).is_empty()
    nwell, dnwell = region(out, ring, "nwell"), region(out, ring, "dnwell")
    assert closed(nwell) is None
    assert dnwell.count() == 1
    assert dnwell.width_check(RULES["dnwell.2"]).is_empty()
    # only the n-well ring, no well at another potential inside the p+ ring
    top = out.cell(cell.name)
    polygon = next(ring_parts(out, ring)[("p", "tap")].each())
    hole = kdb.Region(kdb.SimplePolygon(list(polygon.each_point_hole(0))))
    assert (region(out, top, "nwell") & hole).is_empty()
    assert (region(out, top, "hvi") - region(out, ring, "hvi")).is_empty()


@pytest.mark.parametrize("w, l, nf", ISOLATED)
def test_rings_apart(w, l, nf):
    layout, cell, out = isolated_gds(w, l, nf)
    ring = ring_of(out, cell)
    parts = ring_parts(out, ring)
    for layer in ("tap", "implant", "li", "met1"):
        for other in ("tap", "implant", "li", "met1"):
            assert parts[("p", layer)].interacting(parts[("n", other)]).is_empty(), (layer, other)
    nwell = region(out, ring, "nwell")
    ptap, ntap = parts[("p", "tap")], parts[("n", "tap")]
    assert (ptap & nwell).is_empty()
    assert ptap.separation_check(nwell, RULES["hvdifftap.20"]).is_empty()
    assert ptap.separation_check(nwell, RULES["hvdifftap.20"] + 5).count() > 0
    assert (ntap - nwell).is_empty()
    assert nwell.enclosing_check(ntap, RULES["hvdifftap.19"]).is_empty()
    assert (parts[("p", "implant")] - region(out, ring, "dnwell")).is_empty()


@pytest.mark.parametrize("w, l, nf", ISOLATED)
def test_device_diffusion_inside_the_p_ring(w, l, nf):
    layout, cell, out = isolated_gds(w, l, nf)
    ring = ring_of(out, cell)
    [ring_at] = [placement for placement in cell.placements if placement.name == "RING"]
    polygon = next(ring_parts(out, ring)[("p", "tap")].each()).moved(*ring_at.xy)
    hole = kdb.Region(kdb.SimplePolygon(list(polygon.each_point_hole(0))))
    diff = region(out, out.cell(cell.name), "diff")
    assert not diff.is_empty()
    assert (diff - hole).is_empty()


@pytest.mark.parametrize("w, l, nf", ISOLATED)
def test_ports_on_met1(w, l, nf):
    layout, cell, out = isolated_gds(w, l, nf)
    top = out.cell(cell.name)
    ring = ring_of(out, cell)
    parts = ring_parts(out, ring)
    labels = {shape.text.string: shape.text.trans.disp
              for shape in top.shapes(out.layer(*LABEL["met1"])).each() if shape.is_text()}
    assert sorted(labels) == ["B", "D", "G", "S", "W"]
    for net, kind in (("B", "p"), ("W", "n")):
        point = labels[net]
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert parts[(kind, "met1")].interacting(probe).count() == 1, net
        other = "n" if kind == "p" else "p"
        assert parts[(other, "met1")].interacting(probe).is_empty(), net
    assert cell.name == dnwring.isolated_name(w, l, nf)
    assert ring.name.startswith("harlo_dnwring_") and not cell.name.startswith("harlo_dnwring_")


def test_names():
    assert dnwring.isolated_name(2, 1, 4) == "harlo_dnw_nfet_w2_l1_nf4"
    assert dnwring.cell_name(4350, 20010) == "harlo_dnwring_4p35x20p01"
    assert set(netlist.isolated(*size).name for size in ISOLATED) <= set(grid_cells())
    assert len(ISOLATED) <= 4


# the checks above see a broken ring


def cut(out, ring, layer, box):
    index = out.layer(*DRAWING[layer])
    kept = kdb.Region(ring.shapes(index)) - kdb.Region(kdb.Box(*box))
    ring.shapes(index).clear()
    ring.shapes(index).insert(kept)


def test_gap_in_ring_is_seen():
    layout, cell, out = isolated_gds(0.42, 0.5, 1)
    ring = ring_of(out, cell)
    cut(out, ring, "tap", (1000, -500, 1005, 100))
    parts = ring_parts(out, ring)
    assert closed(parts[("p", "tap")]) == "0 holes"
    assert closed(parts[("n", "tap")]) is None


def test_uncovered_deep_nwell_edge_is_seen():
    layout, cell, out = isolated_gds(0.42, 0.5, 1)
    ring = ring_of(out, cell)
    cut(out, ring, "nwell", (1000, -5000, 1005, 0))
    gap = uncovered_edge(out, ring)
    assert gap.count() == 1 and gap.bbox().width() == 5


# rule values and parameter limits


def test_geometry_follows_the_rules():
    geo = dnwring.DnwGeometry(4350, 4350)
    assert geo.well_hole[0] == -GENERATOR["ring_width"] - RULES["hvdifftap.20"]
    assert geo.dnwell[0] == geo.well_hole[0] - RULES["nwell.6"]
    assert geo.well[0] == geo.dnwell[0] - RULES["nwell.5"]
    assert geo.ntap_enclosure >= RULES["hvdifftap.19"]
    assert geo.dnwell[2] - geo.dnwell[0] >= RULES["dnwell.2"]
    assert dnwring.min_inner() >= 2 * RULES["ct.2"] + RULES["ct.1"]
    assert dnwring.min_inner() >= RULES["psd.2"] + 2 * RULES["psd.5b"]


def test_inner_box_limits():
    smallest = dnwring.min_inner()
    layout = backend.new_layout(backend="klayout")
    cell = dnwring.draw(layout, smallest, smallest)
    out = layout.to_klayout()
    parts = ring_parts(out, out.cell(cell.name))
    assert all(closed(piece) is None for key, piece in parts.items() if key[1] != "implant")
    # one mcon on each side of the p+ ring
    mcon = region(out, out.cell(cell.name), "mcon") & parts[("p", "met1")]
    assert mcon.count() == 4
    for size in ((smallest - 5, smallest), (smallest, smallest - 5)):
        with pytest.raises(ValueError, match="below"):
            dnwring.draw(backend.new_layout(backend="klayout"), *size)


@pytest.mark.parametrize("inner", [4352, 4350.0, True, "4350", None])
def test_garbled_inner_box_fails(inner):
    with pytest.raises(ValueError):
        dnwring.DnwGeometry(inner, 4350)
    with pytest.raises(ValueError):
        dnwring.DnwGeometry(4350, inner)


@pytest.mark.parametrize("w, l, nf", [(0.415, 0.5, 1), (0.42, 0.495, 1), (0.42, 0.5, 0), (100.005, 1, 1),
                                      (0.42, 20.005, 1), (1, 1, 65), ("2", 1, 1), (1, None, 1)])
def test_device_limits(w, l, nf):
    with pytest.raises(ValueError):
        dnwring.draw_isolated(backend.new_layout(backend="klayout"), w, l, nf)
    with pytest.raises(ValueError):
        netlist.isolated(w, l, nf)


def test_tap_reach_hand_values():
    assert dnwring.tap_reach(10000, 10000, (0, 0, 10000, 10000)) == 5000
    assert dnwring.tap_reach(10000, 10000, (100, 100, 200, 200)) == 200
    assert dnwring.tap_reach(10000, 10000, (8000, 1000, 9000, 9000)) == 2000
    assert dnwring.tap_reach(10000, 4000, (0, 0, 10000, 4000)) == 2000


def reach_of(w, l, nf):
    layout = backend.new_layout(backend="klayout")
    device = mos.draw(layout, "nfet", w, l, nf)
    mn, inner_w, inner_h = guarded.fit_ring(layout, device)
    px, py = layout.placement_grid.pitch
    x0, y0, x1, y1 = device.bbox(("diff",))
    diff = (mn[0] * px + x0, mn[1] * py + y0, mn[0] * px + x1, mn[1] * py + y1)
    return dnwring.tap_reach(inner_w, inner_h, diff)


def test_latch_up_reach_limit():
    # the first finger count of a 30 um finger that takes the diffusion out of reach
    limit = GENERATOR["dnw_tap_reach"] - GENERATOR["ring_width"] // 2 - RULES["licon.1"] - RULES["licon.2"]
    nf = next(n for n in range(1, 65) if reach_of(30, 0.5, n) > limit)
    assert reach_of(30, 0.5, nf - 1) <= limit
    dnwring.draw_isolated(backend.new_layout(backend="klayout"), 30, 0.5, nf - 1)
    with pytest.raises(ValueError, match="latch-up"):
        dnwring.draw_isolated(backend.new_layout(backend="klayout"), 30, 0.5, nf)
    # a narrow device keeps its diffusion near the side rows however tall it is
    dnwring.draw_isolated(backend.new_layout(backend="klayout"), 100, 0.5, 1)


# every vertex on the grid, and the same GDS from both paths


@pytest.mark.parametrize("path", backend.BACKENDS)
@pytest.mark.parametrize("w, l, nf", ISOLATED + [(2.005, 0.505, 3), (0.425, 1.005, 2)])
def test_every_vertex_on_the_grid(path, w, l, nf):
    layout, cell, out = isolated_gds(w, l, nf, path)
    assert off_grid(out, out.cell(cell.name)) == {}


# the netlist against Magic's extraction of a built cell


def test_netlist_matches_magic_extraction(root, built):
    w, l, nf = 5, 2, 6
    name = dnwring.isolated_name(w, l, nf)
    text = extract(root, name)
    assert f".subckt {name} D G S B W\n" in text
    # no diode or other device: the wells appear only as wiring and capacitance
    elements = Counter(line[0].upper() for line in text.splitlines() if line[:1].isalpha())
    assert set(elements) <= {"X", "R", "C"}
    assert floating_nodes(text, ("D", "G", "S", "B", "W")) == {"untied_substrate"}
    magic = devices(text)
    [(written, nets)] = devices(netlist.isolated(w, l, nf).text())
    model, ww, wl, wnf, wm = written
    assert nets == ["D", "G", "S", "B"]
    assert Counter(size for size, _ in magic) == Counter({(model, ww, wl, wnf, 1): wm})
    for _, terminals in magic:
        assert terminals[1] == "G" and terminals[3] == "B"
        assert sorted(terminals[0::2]) == ["D", "S"]
    # the deep n-well reaches its port through the n+ ring and couples to the body
    assert any(line.startswith("C") and {"B", "W"} <= {word.split("__")[0] for word in line.split()[1:3]}
               for line in text.splitlines())


# the planted ring gaps


def ring_with_patch(tmp_path, root, patch=None):
    """GDS of a 4.35 um deep n-well ring drawn by the worktree's code, with patch applied."""
    folder = tmp_path / ("patched" if patch else "clean")
    shutil.copytree(os.path.join(root, "harlo"), folder / "harlo",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        run = subprocess.run(["git", "apply", os.path.join(root, patch)], cwd=folder,
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stderr
    path = folder / "ring.gds"
    code = ("import sys; from harlo import backend; from harlo.primitives import dnwring; "
            "layout = backend.new_layout(backend='klayout'); cell = dnwring.draw(layout, 4350, 4350); "
            "layout.write_gds(sys.argv[1], top=cell.name)")
    env = dict(os.environ, PYTHONPATH=str(folder))
    run = subprocess.run([sys.executable, "-c", code, str(path)], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    out = kdb.Layout()
    out.read(str(path))
    return out, out.top_cells()[0]


@pytest.mark.parametrize("fault", sorted(PATCHES))
def test_fault_patch_applies_and_says_what_it_is(root, fault):
    with open(os.path.join(root, PATCHES[fault])) as patch:
        text = patch.read()
    head = text[:text.index("diff --git")].splitlines()
    assert head and all(line.startswith("#") for line in head)
    assert "Deliberate test bug" in head[0] and fault in head[0]
    run = subprocess.run(["git", "apply", "--check", PATCHES[fault]], cwd=root,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("fault, layer", [("ring_gap_dnw_nwell", "nwell"), ("ring_gap_dnw_ptap", "tap")])
def test_fault_patch_opens_one_side(tmp_path, root, fault, layer):
    clean, clean_top = ring_with_patch(tmp_path, root)
    patched, patched_top = ring_with_patch(tmp_path, root, PATCHES[fault])
    geo = dnwring.DnwGeometry(4350, 4350)
    if layer == "nwell":
        lower = rings.sides(*geo.well_hole, geo.well_width)[0]
        piece = region(patched, patched_top, "nwell")
    else:
        lower = rings.sides(*geo.inner, geo.width)[0]
        piece = region(patched, patched_top, "tap") & region(patched, patched_top, "psdm")
        assert closed(region(patched, patched_top, "tap") & region(patched, patched_top, "nsdm")) is None
    assert closed(piece) == "0 holes"
    missing = region(clean, clean_top, layer) - region(patched, patched_top, layer)
    assert (missing ^ kdb.Region(kdb.Box(*lower))).is_empty()
    assert (region(patched, patched_top, layer) - region(clean, clean_top, layer)).is_empty()
    for other in DRAWING:
        if other != layer:
            assert (region(clean, clean_top, other) ^ region(patched, patched_top, other)).is_empty(), other
