import pytest

from benches import array_deck
from harlo import netlist, sizes
from harlo.build import grid_cells
from tools import deck_cells, deck_matches, run_deck

DECK = "benches/harlo_array.sp"


def array_cells():
    return [netlist.array(*size).name for size in sizes.ARRAYS]


def run_bench(tmp_path, root, built, replaced=None, drop=()):
    return run_deck(tmp_path, root, built, DECK, array_cells(), (), replaced, drop)


def test_deck_is_what_its_generator_writes(root):
    assert deck_matches(root, DECK, array_deck.deck())


def test_deck_runs_every_grid_array(root):
    cells = deck_cells(root, DECK)
    assert sorted(cells) == sorted(array_cells())
    assert set(cells) <= set(grid_cells())


def test_schematic_arrays_match_the_kit_chains(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures["leg_ratio_min"] == pytest.approx(1.0, abs=1e-9)
    assert figures["leg_ratio_max"] == pytest.approx(1.0, abs=1e-9)
    assert figures["leg_err_pct"] == pytest.approx(0.0, abs=1e-7)


# one unit of the three-leg array 0.6 um longer in leg B, then in leg A: that
# leg alone reads about 0.6 um in 180.6 um low, and the pair error furthest
# from zero keeps its sign, positive for A over a low B and negative for a low
# A over B or C
@pytest.mark.parametrize("case, sign", [("array_bench_long_b.spice", 1), ("array_bench_long_a.spice", -1)])
def test_long_unit_moves_the_leg_error(tmp_path, root, built, case, sign):
    run, figures = run_bench(tmp_path, root, built, replaced=case)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    low = figures["leg_ratio_min"]
    assert 1 - low == pytest.approx(0.6 / 180.6, rel=0.02)
    assert figures["leg_ratio_max"] == pytest.approx(1.0, abs=1e-9)
    expected = 100 * (1 / low - 1) if sign > 0 else 100 * (low - 1)
    assert figures["leg_err_pct"] == pytest.approx(expected, abs=1e-3)
    assert sign * figures["leg_err_pct"] > 0.02


def test_missing_array_gives_no_figure(tmp_path, root, built):
    run, figures = run_bench(tmp_path, root, built, drop=(array_cells()[0],))
    assert run.returncode != 0
    assert "leg_ratio_min" not in figures


def test_generator_needs_an_array(monkeypatch):
    monkeypatch.setattr(sizes, "ARRAYS", [])
    with pytest.raises(RuntimeError, match="no resistor-ratio array"):
        array_deck.deck()


def test_generator_needs_two_legs(monkeypatch):
    monkeypatch.setattr(sizes, "ARRAYS", [(0.35, 0.51, 1, "D A A D", False)])
    with pytest.raises(RuntimeError, match="two legs"):
        array_deck.deck()
