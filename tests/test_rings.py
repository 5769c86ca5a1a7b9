import io
import os
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from harlo import backend
from harlo.build import grid_cells
from harlo.checks import rings as ringcheck
from harlo.primitives import rings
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


# the rings of the signed-off grid transistors; the capacitors have theirs judged with their template


@pytest.mark.parametrize("name", grid_cells())
def test_grid_cell_rings_closed(name, built):
    status, lines = run(os.path.join(built, "gds", name + ".gds"))
    assert status == 0, lines
    assert lines and all(line.startswith("closed ring harlo_") for line in lines), lines


# the ring's port lands on the ring's own met1, by cell kind: (ring kind, port, ports)
RING_PORTS = {
    "_nfet_": ("ptapring", "B", ["B", "D", "G", "S"]),
    "_pfet_": ("ntapring", "B", ["B", "D", "G", "S"]),
    "harlo_dnw_nfet_": ("dnwring", "W", ["B", "D", "G", "S", "W"]),
}


@pytest.mark.parametrize("name", [name for name in grid_cells() if "_nfet_" in name or "_pfet_" in name])
def test_transistor_ring_port_on_met1(name, built):
    path = os.path.join(built, "gds", name + ".gds")
    status, lines = run(path)
    kind, port, ports = next(value for key, value in reversed(list(RING_PORTS.items())) if key in name)
    assert len(lines) == 1 and lines[0].startswith(f"closed ring harlo_{kind}_"), lines
    layout = kdb.Layout()
    layout.read(path)
    top = layout.cell(name)
    ring = layout.cell(lines[0].split()[2])
    met1 = kdb.Region(ring.begin_shapes_rec(layout.layer(*DRAWING["met1"]))).merged()
    labels = [shape.text for shape in top.shapes(layout.layer(*LABEL["met1"])).each() if shape.is_text()]
    assert sorted(text.string for text in labels) == ports
    for net in ("B", port):
        point = next(text.trans.disp for text in labels if text.string == net)
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert met1.interacting(probe).count() == 1, net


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


# deep n-well rings, drawn here from the ring sides so the check is tested
# apart from the generator


def dnw_ring(layout, drop=None, inner=6000, name="harlo_dnwring_test"):
    """An n+ loop on an n-well ring over a deep n-well's edge, and an inner p+ loop.

    drop = (layer, kind) leaves out the left side of that layer of that loop.
    """
    cell = layout.cell(name)
    width = 410
    loops = {"p+": (0, 0, inner, inner), "n+": (-2410, -2410, inner + 2410, inner + 2410)}
    for kind, box in loops.items():
        implant = "psdm" if kind == "p+" else "nsdm"
        for layer in ("tap", "li", "met1", implant):
            enclosure = 125 if layer == implant else 0
            grown = (box[0] + enclosure, box[1] + enclosure, box[2] - enclosure, box[3] - enclosure)
            for index, side in enumerate(rings.sides(*grown, width + 2 * enclosure)):
                if drop == (layer, kind) and index == 2:
                    continue
                cell.rect(layer, side)
    outer = (-3150, -3150, inner + 3150, inner + 3150)
    for index, side in enumerate(rings.sides(-2080, -2080, inner + 2080, inner + 2080, 1070)):
        if drop == ("nwell", "n+") and index == 2:
            continue
        cell.rect("nwell", side)
    if drop != ("dnwell", "n+"):
        cell.rect("dnwell", (outer[0] + 400, outer[1] + 400, outer[2] - 400, outer[3] - 400))
    return cell


def dnw_gds(tmp_path, drop=None, device=None):
    layout = backend.new_layout(backend="klayout")
    cell = dnw_ring(layout, drop)
    if device:
        cell.rect("diff", device)
    path = tmp_path / "dnw.gds"
    layout.write_gds(path, top=cell.name)
    return path


def test_clean_deep_nwell_ring_passes(tmp_path):
    status, lines = run(dnw_gds(tmp_path, device=(1000, 1000, 3000, 2000)))
    assert status == 0, lines
    assert lines == ["closed ring harlo_dnwring_test at (0.000, 0.000)"]


@pytest.mark.parametrize("drop, words", [
    (("tap", "p+"), "p+ tap 0 holes"),
    (("tap", "n+"), "n+ tap 0 holes"),
    (("li", "p+"), "p+ li 0 holes"),
    (("met1", "n+"), "n+ met1 0 holes"),
    (("psdm", "p+"), "p+ tap 0 holes"),
    (("nwell", "n+"), "deep n-well edge not covered by the n-well"),
    (("dnwell", "n+"), "deep n-well missing"),
])
def test_deep_nwell_ring_side_missing_fails(tmp_path, drop, words):
    status, lines = run(dnw_gds(tmp_path, drop))
    assert status == 1, lines
    assert lines[0].startswith("open ring harlo_dnwring_test") and words in lines[0], lines


def test_deep_nwell_ring_nwell_gap_leaves_tap_off_the_well(tmp_path):
    status, lines = run(dnw_gds(tmp_path, ("nwell", "n+")))
    assert "n+ tap off the n-well" in lines[0]


@pytest.mark.parametrize("device, ok", [
    ((1000, 1000, 3000, 2000), True),
    ((-1500, 1000, -800, 2000), False),   # between the p+ and the n+ loop
    ((5000, 1000, 6300, 2000), False),    # across the p+ loop
])
def test_deep_nwell_ring_guards_the_inner_hole(tmp_path, device, ok):
    status, lines = run(dnw_gds(tmp_path, device=device))
    assert (status == 0) == ok, lines
    if not ok:
        assert "1 diffusion pieces outside the hole" in lines[0]


def test_n_ring_off_its_well_fails(tmp_path):
    path, name = ring_gds(tmp_path, "n")
    edit(path, cut("nwell", (-2000, -2000, 9000, 9000)))
    status, lines = run(path)
    assert status == 1 and "n+ tap off the n-well" in lines[0]


# wells inside a p+ ring


def well_in_p_ring(tmp_path, tie="port", where=(1500, 1500, 3500, 3500)):
    """A p ring with an n-well inside and an n+ tap to met1; tie is port (a port label on that
    met1), loose (no label), ring (met1 to the ring) or none (no tap at all)."""
    layout = backend.new_layout(backend="klayout")
    ring = rings.draw(layout, "p", 8700, 8700)
    top = layout.cell("wells")
    top.place(ring, (0, 0), name="RING")
    top.rect("nwell", where)
    if tie != "none":
        x0, y0 = where[0] + 500, where[1] + 500
        top.rect("tap", (x0, y0, x0 + 600, y0 + 600))
        top.rect("nsdm", (x0 - 125, y0 - 125, x0 + 725, y0 + 725))
        top.rect("licon", (x0 + 215, y0 + 215, x0 + 385, y0 + 385))
        top.rect("li", (x0 + 135, y0 + 135, x0 + 465, y0 + 465))
        top.rect("mcon", (x0 + 215, y0 + 215, x0 + 385, y0 + 385))
        top.rect("met1", (x0 + 155, y0 + 155, x0 + 445, y0 + 445))
        if tie == "ring":
            top.rect("met1", (x0 + 155, -300, x0 + 445, y0 + 445))
        if tie == "port":
            top.label("VW", "met1", x0 + 300, y0 + 300)
    path = tmp_path / "wells.gds"
    layout.write_gds(path, top="wells")
    return path


def test_tied_well_inside_a_p_ring_passes(tmp_path):
    status, lines = run(well_in_p_ring(tmp_path))
    assert status == 0, lines


def test_well_at_the_rings_potential_fails(tmp_path):
    status, lines = run(well_in_p_ring(tmp_path, "ring"))
    assert status == 1 and "1 n-wells at the ring's own potential" in lines[0], lines


@pytest.mark.parametrize("tie", ["none", "loose"])
def test_floating_well_inside_a_p_ring_fails(tmp_path, tie):
    status, lines = run(well_in_p_ring(tmp_path, tie))
    assert status == 1 and "1 n-wells tied to no port or device" in lines[0], lines


def test_label_of_a_child_does_not_tie_a_well(tmp_path):
    layout = backend.new_layout(backend="klayout")
    ring = rings.draw(layout, "p", 8700, 8700)
    tied = rings.draw(layout, "n", 2000, 2000)
    top = layout.cell("wells")
    top.place(ring, (0, 0), name="RING")
    top.place(tied, (3, 3), name="WELL")
    path = tmp_path / "wells.gds"
    layout.write_gds(path, top="wells")
    status, lines = run(path)
    # the n ring's own B label names its met1 inside the child, but no port of the top reaches it
    assert status == 1 and "1 n-wells tied to no port or device" in lines[0], lines


def test_well_over_the_p_tap_fails(tmp_path):
    status, lines = run(well_in_p_ring(tmp_path, where=(1500, -600, 3500, 3500)))
    assert status == 1 and "n-well over the p+ tap" in lines[0], lines


# a device that its ring misses


def device_beside_ring(tmp_path, rings_count):
    layout = backend.new_layout(backend="klayout")
    ring = rings.draw(layout, "p", 4350, 4350)
    top = layout.cell("beside")
    for slot in range(rings_count):
        top.place(ring, (slot * 10, 0), name=f"RING{slot}")
    top.rect("diff", (1000, 8000, 2000, 9000))
    path = tmp_path / "beside.gds"
    layout.write_gds(path, top="beside")
    return path


@pytest.mark.parametrize("rings_count", [1, 2])
def test_device_outside_every_ring_fails(tmp_path, rings_count):
    status, lines = run(device_beside_ring(tmp_path, rings_count))
    assert status == 1
    assert len(lines) == rings_count
    assert all("1 diffusion pieces outside the hole" in line for line in lines), lines


# the planted gap patches, applied to a copy of the generators


PATCH_RINGS = {
    "p": "from harlo.primitives import rings\ncell = rings.draw(layout, 'p', 4350, 4350)",
    "n": "from harlo.primitives import rings\ncell = rings.draw(layout, 'n', 4350, 4350)",
    "dnw": "from harlo.primitives import dnwring\ncell = dnwring.draw(layout, 4350, 4350)",
}

# each patch: the ring kind it opens and what the check says of it
PATCHES = {
    "ring_gap_ptap": ("p", "p+ tap 0 holes"),
    "ring_gap_ntap": ("n", "n+ tap 0 holes"),
    "ring_gap_dnw_nwell": ("dnw", "deep n-well edge not covered by the n-well"),
    "ring_gap_dnw_ptap": ("dnw", "p+ tap 0 holes"),
}


DRAW_AND_CHECK = """
import sys
from harlo import backend
from harlo.checks import rings as ringcheck
layout = backend.new_layout(backend="klayout")
{draw}
layout.write_gds(sys.argv[1], top=cell.name)
sys.exit(ringcheck.check(sys.argv[1]))
"""


def patched_copy(root, tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(root, "harlo"), copy / "harlo")
    if patch:
        subprocess.run(["git", "apply", os.path.join(root, "tests", "faults", patch + ".patch")],
                       cwd=copy, check=True, capture_output=True)
    return copy


@pytest.mark.parametrize("patch", [None] + sorted(PATCHES))
@pytest.mark.parametrize("ring", sorted(PATCH_RINGS))
def test_gap_patch_opens_only_its_own_kind(tmp_path, root, patch, ring):
    copy = patched_copy(root, tmp_path, patch)
    script = DRAW_AND_CHECK.format(draw=PATCH_RINGS[ring])
    result = subprocess.run([sys.executable, "-c", script, str(tmp_path / "ring.gds")], cwd=copy,
                            env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True,
                            timeout=120)
    if patch and PATCHES[patch][0] == ring:
        assert result.returncode == 1 and result.stdout.startswith("open ring"), result.stdout + result.stderr
        assert PATCHES[patch][1] in result.stdout
    else:
        assert result.returncode == 0 and result.stdout.startswith("closed ring"), result.stdout + result.stderr


def test_every_fault_patch_is_tested(root):
    folder = os.path.join(root, "tests", "faults")
    names = sorted(name[:-len(".patch")] for name in os.listdir(folder) if name.startswith("ring_gap_"))
    assert names == sorted(PATCHES)
    assert sorted(fault["name"] for fault in ring_faults(root)) == sorted(PATCHES)


def test_every_gap_patch_says_it_is_a_deliberate_bug(root):
    folder = os.path.join(root, "tests", "faults")
    patches = sorted(name for name in os.listdir(folder) if name.startswith("ring_gap_"))
    assert patches
    for name in patches:
        with open(os.path.join(folder, name)) as patch:
            first = patch.readline()
        assert first.startswith("# Deliberate test bug"), name


@pytest.mark.parametrize("kind", ["p", "n"])
def test_smallest_ring_keeps_the_implant_hole(kind):
    layout = backend.new_layout(backend="klayout")
    assert rings.min_inner(kind) == 630
    rings.draw(layout, kind, 630, 630)
    with pytest.raises(ValueError, match="below the 630 nm"):
        rings.draw(layout, kind, 625, 630)
    with pytest.raises(ValueError, match="below the 630 nm"):
        rings.draw(layout, kind, 630, 625)


# a unit of hvamp's feedback string whose well lost its tie to R0


def test_string_unit_with_a_loose_well_fails(tmp_path, built):
    name = "harlo_rrarray_w1p41_l406_s7_daaaaabaaaaad_nw"
    path = tmp_path / f"{name}.gds"
    shutil.copy(os.path.join(built, "gds", name + ".gds"), path)
    assert run(path)[0] == 0

    def loosen(layout, top):
        # the leftmost unit is a dummy; cut the vias from R0 to the next unit's n+ ring
        units = sorted((ring for ring in ringcheck.find_rings(layout, top)
                        if ring.cell.name.startswith("harlo_ntapring_")), key=lambda ring: ring.trans.disp.x)
        ring_met1 = ringcheck.region(layout, units[1].cell, "met1", units[1].trans)
        shapes = top.shapes(layout.layer(*DRAWING["via"]))
        cut = [shape for shape in shapes.each() if ring_met1.interacting(kdb.Region(shape.polygon)).count()]
        assert cut
        for shape in cut:
            shapes.erase(shape)
    edit(path, loosen)
    status, lines = run(path)
    assert status == 1
    assert any(line.startswith("open ring harlo_ptapring_") and "1 n-wells tied to no port or device" in line
               for line in lines), lines
