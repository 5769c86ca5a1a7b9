import os
import re
import shutil
import subprocess

import pytest

from harlo.grid import ISOLATED, TRANSISTORS
from harlo.primitives import dnwring
from harlo.templates import mos

CASES = os.path.join(os.path.dirname(__file__), "cases")


def bench_cells():
    return [mos.cell_name(*size) for size in TRANSISTORS] + [dnwring.isolated_name(*size) for size in ISOLATED]


def run_bench(tmp_path, root, built, replaced=None, drop=()):
    """Run benches/harlo_dev.sp at tt on the written netlists, some cells replaced; returns figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    shutil.copy(os.path.join(pdk, "sky130A", "libs.tech", "combined", "spinit"), tmp_path / ".spiceinit")
    with open(os.path.join(root, "benches", "harlo_dev.sp")) as deck:
        title, body = deck.read().split("\n", 1)
    swapped = set()
    if replaced:
        with open(os.path.join(CASES, replaced)) as case:
            swapped = set(re.findall(r"^\.subckt (\S+)", case.read(), re.M))
    lines = [title, f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".param vdd=3.3"]
    for name in bench_cells():
        if name not in swapped and name not in drop:
            lines.append(f".include {built}/spice/{name}.spice")
    if replaced:
        lines.append(f".include {os.path.join(CASES, replaced)}")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run, {name: float(value) for name, value in figures.items()}


def test_schematic_cells_match_the_kit_device(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures["id_ratio_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["id_ratio_max"] == pytest.approx(1.0, abs=1e-6)
    # a 0.42/0.5 thick-oxide nfet at 3.3 V drives some 100 uA; a factor of ten off means a wrong bias
    assert 30 < figures["id_nfet_min_ua"] < 300
    assert 10 < figures["id_pfet_min_ua"] < 150


# the worst and best ratio, with the low and the high cell in both slots: a
# cell with k of n fingers must read k/n, since the fingers are identical
@pytest.mark.parametrize("case, low, high", [
    ("dev_bench_low_nfet.spice", 3 / 4, 9 / 6),
    ("dev_bench_low_pfet.spice", 3 / 6, 6 / 4),
])
def test_worst_and_best_picked(tmp_path, root, built, case, low, high):
    run, figures = run_bench(tmp_path, root, built, replaced=case)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures["id_ratio_min"] == pytest.approx(low, rel=1e-4)
    assert figures["id_ratio_max"] == pytest.approx(high, rel=1e-4)


def test_missing_cell_gives_no_figure(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built, drop=("harlo_pfet_w20_l4_nf4",))
    assert run.returncode != 0
    assert "id_ratio_min" not in figures


def test_deck_runs_every_grid_transistor(root):
    with open(os.path.join(root, "benches", "harlo_dev.sp")) as deck:
        cells = re.findall(r"^x\w+ (?:\S+ )+(harlo_\S+)$", deck.read(), re.M)
    assert sorted(cells) == sorted(bench_cells())
