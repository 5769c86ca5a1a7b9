import io
import os
import shutil
import subprocess
import tomllib

import klayout.db as kdb
import pytest

from harlo import backend
from harlo.build import grid_cells
from harlo.checks import rings as ringcheck
from harlo.grid import TRANSISTORS
from harlo.primitives import rings
from harlo.templates import mos
from harlo.tech.layers import DRAWING, LABEL


def run(path, top=None):
    out = io.StringIO()
    status = ringcheck.check(path, top, out)
    return status, out.getvalue().splitlines()


def ring_gds(tmp_path, kind="p", inner=(4350, 4350), name="ring.gds"):
    layout = backend.new_layout(backend="klayout")
    cell = rings.draw(layout, kind, *inner)
    path = tmp_path / name
    layout.write_gds(path, top=cell.name)
    return path, cell.name


def edit(path, change):
    layout = kdb.Layout()
    layout.read(str(path))
    change(layout, layout.top_cells()[0])
    layout.write(str(path))


def cut(layer, box):
    def change(layout, top):
        index = layout.layer(*DRAWING[layer])
        kept = kdb.Region(top.shapes(index)) - kdb.Region(kdb.Box(*box))
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    return change


# the rings of the signed-off grid transistors


@pytest.mark.parametrize("name", [mos.cell_name(*size) for size in TRANSISTORS])
def test_grid_cell_ring_closed_with_port_on_met1(name, built):
    path = os.path.join(built, "gds", name + ".gds")
    status, lines = run(path)
    assert status == 0, lines
    kind = "p" if "_nfet_" in name else "n"
    assert len(lines) == 1 and lines[0].startswith(f"closed ring harlo_{kind}tapring_"), lines
    layout = kdb.Layout()
    layout.read(path)
    top = layout.cell(name)
    ring = layout.cell(lines[0].split()[2])
    met1 = kdb.Region(ring.begin_shapes_rec(layout.layer(*DRAWING["met1"]))).merged()
    labels = [shape.text for shape in top.shapes(layout.layer(*LABEL["met1"])).each() if shape.is_text()]
    assert sorted(text.string for text in labels) == ["B", "D", "G", "S"]
    point = next(text.trans.disp for text in labels if text.string == "B")
    assert met1.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1


def test_no_bare_ring_is_built(built):
    names = sorted(os.path.splitext(name)[0] for name in os.listdir(os.path.join(built, "gds")))
    assert names == sorted(grid_cells())


# open rings, one grid step wide


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_one_grid_gap_fails(tmp_path, kind, layer):
    path, name = ring_gds(tmp_path, kind)
    edit(path, cut(layer, (2000, -1000, 2005, 0)))
    status, lines = run(path)
    assert status == 1
    assert lines[0].startswith(f"open ring {name}")
    assert f"{layer} 0 holes" in lines[0]


def test_missing_implant_fails(tmp_path):
    path, name = ring_gds(tmp_path, "p")
    edit(path, cut("psdm", (-2000, -2000, 9000, 9000)))
    status, lines = run(path)
    assert status == 1 and "tap missing" in lines[0]


def test_implant_judged_on_its_own(tmp_path):
    # an n+ implant over a p ring leaves the p+ tap missing
    path, name = ring_gds(tmp_path, "p")

    def swap(layout, top):
        psdm, nsdm = layout.layer(*DRAWING["psdm"]), layout.layer(*DRAWING["nsdm"])
        top.shapes(nsdm).insert(top.shapes(psdm))
        top.shapes(psdm).clear()
    edit(path, swap)
    status, lines = run(path)
    assert status == 1


def test_diffusion_through_the_ring_fails(tmp_path):
    path, name = ring_gds(tmp_path, "p")

    def add(layout, top):
        top.shapes(layout.layer(*DRAWING["diff"])).insert(kdb.Box(1000, -600, 2000, 500))
    edit(path, add)
    status, lines = run(path)
    assert status == 1 and "diffusion" in lines[0]


def test_diffusion_inside_passes(tmp_path):
    path, name = ring_gds(tmp_path, "p")

    def add(layout, top):
        top.shapes(layout.layer(*DRAWING["diff"])).insert(kdb.Box(1000, 1000, 2000, 2000))
    edit(path, add)
    assert run(path)[0] == 0


# two rings in one cell, judged separately in both orders


@pytest.mark.parametrize("order", [("good", "open"), ("open", "good")])
def test_two_rings_judged_separately(tmp_path, order):
    layout = backend.new_layout(backend="klayout")
    good = rings.draw(layout, "p", 4350, 4350)
    bad = rings.draw(layout, "n", 4350, 4350)
    top = layout.cell("pair")
    for slot, which in enumerate(order):
        top.place(good if which == "good" else bad, (slot * 10, 0))
    path = tmp_path / "pair.gds"
    layout.write_gds(path, top="pair")

    def gap(layout, top):
        cell = layout.cell(bad.name)
        index = layout.layer(*DRAWING["met1"])
        kept = kdb.Region(cell.shapes(index)) - kdb.Region(kdb.Box(2000, -1000, 2005, 0))
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    edit(path, gap)
    status, lines = run(path, "pair")
    assert status == 1
    assert len(lines) == 2
    assert sum(line.startswith("closed ring harlo_ptapring") for line in lines) == 1
    assert sum(line.startswith("open ring harlo_ntapring") for line in lines) == 1


# files the check cannot judge


def test_missing_file_fails(tmp_path):
    status, lines = run(tmp_path / "absent.gds")
    assert status == 2 and lines[0].startswith("error")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(path)[0] == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds stream at all")
    assert run(path)[0] == 2


def test_file_without_ring_fails(tmp_path):
    layout = backend.new_layout(backend="klayout")
    cell = layout.cell("lonely")
    cell.rect("met1", (0, 0, 1000, 1000))
    path = tmp_path / "lonely.gds"
    layout.write_gds(path)
    status, lines = run(path)
    assert status == 2 and "no guard ring" in lines[0]


def test_missing_top_cell_fails(tmp_path):
    path, name = ring_gds(tmp_path)
    status, lines = run(path, "harlo_absent")
    assert status == 2 and "no cell named" in lines[0]


def test_command_line(tmp_path):
    path, name = ring_gds(tmp_path)
    assert ringcheck.main([str(path)]) == 0
    assert ringcheck.main([]) == 2


# the ring faults of signoff/harlo.toml against what the check prints


def ring_faults(root):
    with open(os.path.join(root, "signoff", "harlo.toml"), "rb") as config:
        faults = tomllib.load(config)["fault"]
    return [fault for fault in faults if fault["name"].startswith("ring_gap_")]


def make_ring_check(root, folder):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    return subprocess.run(["make", "-s", "ring-check", f"BUILD={folder}"], cwd=root,
                          capture_output=True, text=True, timeout=300)


def test_ring_faults_expect_what_the_check_prints(tmp_path, root):
    faults = ring_faults(root)
    assert sorted(fault["name"] for fault in faults) == [
        "ring_gap_dnw_nwell", "ring_gap_dnw_ptap", "ring_gap_ntap", "ring_gap_ptap"]
    path, name = ring_gds(tmp_path, "p")
    status, lines = run(path)
    assert status == 0
    edit(path, cut("tap", (2000, -1000, 2005, 0)))
    status, gapped = run(path)
    assert status == 1
    for fault in faults:
        assert fault["command"] == "make ring-check"
        assert fault["says"] not in lines[0]
        assert fault["says"] in gapped[0]


@pytest.mark.parametrize("gapped", [None, "a_ntap.gds", "b_ptap.gds"])
def test_make_ring_check_on_a_folder(tmp_path, root, gapped):
    folder = tmp_path / "build"
    (folder / "gds").mkdir(parents=True)
    ring_gds(folder / "gds", "n", name="a_ntap.gds")
    ring_gds(folder / "gds", "p", name="b_ptap.gds")
    if gapped:
        edit(folder / "gds" / gapped, cut("met1", (2000, -1000, 2005, 0)))
    result = make_ring_check(root, folder)
    says = ring_faults(root)[0]["says"]
    if gapped:
        assert result.returncode != 0
        assert result.stdout.count(says) == 1, result.stdout
        assert result.stdout.count("closed ring") == 1, result.stdout
    else:
        assert result.returncode == 0, result.stdout + result.stderr
        assert result.stdout.count("closed ring") == 2 and says not in result.stdout


def test_make_ring_check_on_an_empty_folder_fails(tmp_path, root):
    (tmp_path / "gds").mkdir()
    result = make_ring_check(root, tmp_path)
    assert result.returncode != 0
    assert "error" in result.stdout
