import os
import re
import subprocess
import tomllib

import pytest

from benches import match_deck
from harlo import netlist, sizes
from harlo.build import grid_cells
from harlo.checks import matching
from tools import deck_cells, deck_matches, run_deck

DECK = "benches/harlo_match.sp"
VDD = (("vdd", 3.3),)


def matched_cells():
    return [netlist.mirror(*size).name for size in sizes.MIRRORS] + [netlist.pair(*size).name for size in sizes.PAIRS]


def run_bench(tmp_path, root, built, replaced=None, drop=()):
    return run_deck(tmp_path, root, built, DECK, matched_cells(), VDD, replaced, drop)


def name(prefix, size, what):
    maker = netlist.mirror if prefix == "mirror" else netlist.pair
    return matching.figure(maker(*size).name, what)


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory, root, built):
    """The bench once on the written netlists, shared by the tests that read its figures."""
    return run_bench(tmp_path_factory.mktemp("match"), root, built)


def test_deck_is_what_its_generator_writes(root):
    assert deck_matches(root, DECK, match_deck.deck())


def test_deck_runs_every_matched_grid_cell(root):
    cells = deck_cells(root, DECK)
    assert sorted(cells) == sorted(matched_cells())
    assert set(cells) <= set(grid_cells())


def test_schematic_cells_have_no_error(schematic_run):
    run, figures = schematic_run
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    for size in sizes.MIRRORS:
        assert figures[name("mirror", size, "err_pct")] == pytest.approx(0, abs=1e-3)
        assert 5 < figures[name("mirror", size, "gm_id")] < 40
    for size in sizes.PAIRS:
        assert figures[name("ccpair", size, "offset_mv")] == pytest.approx(0, abs=1e-4)


# twice and half the output fingers read +100% and -50%
def test_scaled_mirrors(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built, replaced="match_bench_mirror_scaled.spice")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures[name("mirror", sizes.MIRRORS[1], "err_pct")] == pytest.approx(100, abs=0.5)
    assert figures[name("mirror", sizes.MIRRORS[3], "err_pct")] == pytest.approx(-50, abs=0.5)


# B with half the fingers runs at twice the current density, so its Vgs is
# larger and Vgs(A) - Vgs(B) is negative, by about ln 2 over gm/Id
def test_half_device_gives_a_negative_offset(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built, replaced="match_bench_pair_half.spice")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    for size in (sizes.PAIRS[1], sizes.PAIRS[2]):
        assert -100 < figures[name("ccpair", size, "offset_mv")] < -20


def test_missing_cell_gives_no_figure(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built, drop=(matched_cells()[0],))
    assert run.returncode != 0 or not figures
    assert name("mirror", sizes.MIRRORS[0], "err_pct") not in figures


def test_gm_id_against_the_kit_device(tmp_path, schematic_run):
    """gm/Id of the 1:7 mirror's reference from the bench's current step against the model's own gm and id."""
    kind, w, l, nf, ratio = sizes.MIRRORS[1]
    run, figures = schematic_run
    assert run.returncode == 0
    pdk = os.environ["PDK_ROOT"]
    model = f"sky130_fd_pr__{kind}_g5v0d10v5"
    (tmp_path / "kit.sp").write_text("\n".join([
        "kit device gm over id",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f"xk d d 0 0 {model} w={w} l={l} nf=1 m={nf}",
        f"ik 0 d dc {match_deck.current(w, l, nf):.6g}",
        ".control", "op",
        f"let ratio = @m.xk.m{model}[gm] / @m.xk.m{model}[id]",
        'echo "gm_id = $&ratio"', ".endc", ".end", ""]))
    kit = subprocess.run(["ngspice", "-b", "kit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^gm_id = (\S+)$", kit.stdout, re.M)
    assert found, kit.stdout[-2000:] + kit.stderr[-2000:]
    assert figures[name("mirror", sizes.MIRRORS[1], "gm_id")] == pytest.approx(float(found.group(1)), rel=0.02)


def test_stretch_rows_allow_one_and_a_half_pelgrom(root, schematic_run):
    """Each row's limit is 1.5 times the estimate, to two significant digits; gm/Id from the written netlists."""
    run, figures = schematic_run
    assert run.returncode == 0
    with open(os.path.join(root, "signoff", "harlo.toml"), "rb") as config:
        rows = {row["figure"]: row for row in tomllib.load(config)["spec"] if row["figure"].startswith("match.")}
    estimates = matching.estimates({name: [value] for name, value in figures.items()})
    assert sorted(rows) == sorted(f"match.{name}" for name, _, _ in estimates)
    for name, estimate, unit in estimates:
        row = rows[f"match.{name}"]
        assert row["stretch"] is True and row["samples"] == 30 and row["statistic"] == "sigma"
        assert row["unit"] == unit
        assert row["max"] == pytest.approx(1.5 * estimate, rel=0.02), name
