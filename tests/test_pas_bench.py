import pytest

from benches import pas_deck
from harlo.build import grid_cells
from harlo import netlist, sizes
from tools import deck_cells, deck_matches, run_deck

DECK = "benches/harlo_pas.sp"


def passive_cells():
    names = [netlist.resistor(*size).name for size in sizes.RESISTORS]
    names += [netlist.capacitor(*size).name for size in sizes.CAPACITORS]
    names += [netlist.array(*size).name for size in sizes.ARRAYS if size[3] == pas_deck.STRING and size[4]]
    return names


def run_bench(tmp_path, root, built, replaced=None, drop=()):
    return run_deck(tmp_path, root, built, DECK, passive_cells(), (), replaced, drop)


def test_deck_is_what_its_generator_writes(root):
    assert deck_matches(root, DECK, pas_deck.deck())


def test_deck_runs_every_passive_grid_cell(root):
    cells = deck_cells(root, DECK)
    assert sorted(cells) == sorted(passive_cells())
    assert set(cells) <= set(grid_cells())


def test_schematic_cells_match_the_kit_devices(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    for name in ("res_ratio_min", "res_ratio_max", "cap_ratio_min", "cap_ratio_max"):
        assert figures[name] == pytest.approx(1.0, abs=1e-9), name
    # ten equal units over one, with each unit's body on its lower end
    assert figures["rr_gain"] == pytest.approx(11.0, abs=1e-9)
    assert figures["rr_gain_err_pct"] == pytest.approx(0.0, abs=1e-7)


# the worst and best ratio with the low and the high cell in both slots: a
# cell of two kit devices in parallel reads 2, two in series about 1/2 (the
# resistor's voltage coefficient moves it a little) and two capacitors in
# series exactly 1/2
@pytest.mark.parametrize("case", ["pas_bench_low_first.spice", "pas_bench_high_first.spice"])
def test_worst_and_best_picked(tmp_path, root, built, case):
    run, figures = run_bench(tmp_path, root, built, replaced=case)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures["res_ratio_min"] == pytest.approx(0.5, rel=0.02)
    assert figures["res_ratio_max"] == pytest.approx(2.0, rel=1e-6)
    assert figures["cap_ratio_min"] == pytest.approx(0.5, rel=1e-6)
    assert figures["cap_ratio_max"] == pytest.approx(2.0, rel=1e-6)


def test_short_string_reads_a_divider_of_ten(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built, replaced="pas_bench_string_short.spice")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures["rr_gain"] == pytest.approx(10.0, rel=1e-6)
    assert figures["rr_gain_err_pct"] == pytest.approx(100 * (10 / 11 - 1), rel=1e-5)


def test_missing_cell_gives_no_figure(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built, drop=(passive_cells()[0],))
    assert run.returncode != 0
    assert "res_ratio_min" not in figures


def test_generator_needs_the_string_in_the_grid(monkeypatch):
    monkeypatch.setattr(sizes, "ARRAYS", [size for size in sizes.ARRAYS if size[3] != pas_deck.STRING])
    with pytest.raises(RuntimeError, match="holds 0 arrays"):
        pas_deck.deck()
