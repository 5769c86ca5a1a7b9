import re
from collections import Counter
from fractions import Fraction

import klayout.db as kdb
import pytest

from harlo import netlist
from harlo.build import build_cell
from harlo.sizes import PAIRS
from harlo.primitives import ccpair
from harlo.tech.layers import DRAWING
from tools import extract


# netlists of the grid pairs

@pytest.mark.parametrize("size", PAIRS, ids=[ccpair.cell_name(*size) for size in PAIRS])
def test_grid_netlist_lists_units_and_dummies(size):
    kind, w, l, nf, pattern = size
    rows = pattern.split(" ")
    units = {letter: pattern.count(letter) for letter in "AB"}
    lines = netlist.pair(*size).lines
    terminals = [line.split()[1:5] for line in lines]
    counts = [int(re.search(r" m=(\d+)$", line).group(1)) for line in lines]
    assert terminals == [["DA", "GA", "S", "B"], ["DB", "GB", "S", "B"], ["S", "S", "S", "B"]]
    assert counts == [nf * units["A"], nf * units["B"], 2 * len(rows)]
    assert all(f" w={netlist.fmt(w)} l={netlist.fmt(l)} nf=1 " in line for line in lines)
    assert netlist.pair(*size).ports == ["DA", "DB", "GA", "GB", "S", "B"]


def test_cell_names():
    assert ccpair.cell_name("pfet", 12.5, 20, 2, "ABBA") == "harlo_ccpair_p_w12p5_l20_nf2_abba"
    assert ccpair.cell_name("nfet", 6.25, 10, 2, "ABBA BAAB") == "harlo_ccpair_n_w6p25_l10_nf2_abba_baab"


# patterns

@pytest.mark.parametrize("pattern, why", [
    ("AABB", "not centred: the centroid of A is at x = 1/2 and that of B at x = 5/2"),
    ("ABAB", "not centred: the centroid of A is at x = 1 and that of B at x = 2"),
    ("ABB", "gives A 1 and B 2 units"),
    ("ABCA", r"letters \['C'\]"),
    ("", "empty"),
    ("AB BAA", r"unequal length \[2, 3\]"),
    (7, "must be a string"),
    ("AB  BA", "empty row"),
    ("AB BA ", "empty row"),
    ("AB BB", "gives A 1 and B 3 units"),
    ("AB AB", r"centroid of A is at \(x, y\) = \(0, 1/2\) and that of B at \(1, 1/2\)"),
])
def test_pattern_refused_with_reason(pattern, why):
    with pytest.raises(ValueError, match=why):
        ccpair.check_pattern(pattern)


@pytest.mark.parametrize("pattern, rows", [
    ("ABBA", ["ABBA"]),
    ("AB BA", ["AB", "BA"]),
    ("ABBA BAAB", ["ABBA", "BAAB"]),
])
def test_pattern_accepted(pattern, rows):
    assert ccpair.check_pattern(pattern) == rows


@pytest.mark.parametrize("rows, a, b", [
    (["AAB"], (Fraction(1, 2), 0), (2, 0)),
    (["BBA"], (2, 0), (Fraction(1, 2), 0)),
    (["AB", "AA"], (Fraction(1, 3), Fraction(2, 3)), (1, 0)),
    (["BA", "BB"], (1, 0), (Fraction(1, 3), Fraction(2, 3))),
])
def test_centroid_of_unequal_units(rows, a, b):
    assert ccpair.centroids(rows) == {"A": a, "B": b}


# sizes

@pytest.mark.parametrize("kind, nf, pattern, why", [
    ("nfet", 3, "ABBA", "even"),
    ("nfet", -2, "ABBA", "even"),
    ("nfet", 0, "ABBA", "even"),
    ("nfet", 2.0, "ABBA", "even"),
    ("nmos", 2, "ABBA", "unknown transistor kind"),
    ("nfet", 2, "ABBA" * 8, "66 fingers"),
    ("nfet", 2, "ABBA BAAB ABBA", "3 rows"),
])
def test_sizes_refused(kind, nf, pattern, why):
    with pytest.raises(ValueError, match=why):
        ccpair.check_params(kind, 0.42, 0.5, nf, pattern)
    with pytest.raises(ValueError, match=why):
        netlist.pair(kind, 0.42, 0.5, nf, pattern)


def test_sizes_at_the_limits_accepted():
    assert ccpair.check_params("nfet", 0.42, 0.5, 2, "ABBA" * 7)[2] == ["ABBA" * 7]
    assert ccpair.check_params("pfet", 0.42, 0.5, 2, "AB BA")[:2] == (420, 500)
    assert ccpair.check_pattern("ABBA BAAB ABBA") == ["ABBA", "BAAB", "ABBA"]


# Magic's extraction of a two-row pair

def test_two_row_pair_extracts_units_and_dummies(root, built):
    kind, w, l, nf, pattern = PAIRS[2]
    assert " " in pattern
    text = extract(root, ccpair.cell_name(*PAIRS[2]))
    found = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        d, g, s, b = (re.sub(r"__.*$", "", node) for node in words[1:5])
        sizes = dict(word.split("=") for word in words[6:])
        assert words[5] == "sky130_fd_pr__nfet_g5v0d10v5"
        assert (float(sizes["w"]), float(sizes["l"])) == (w, l)
        assert b == "B"
        found[(tuple(sorted((d, s))), g)] += 1
    units = nf * pattern.count("A")
    assert found == Counter({(("DA", "S"), "GA"): units, (("DB", "S"), "GB"): units,
                             (("S", "S"), "S"): 2 * len(pattern.split(" "))})


# matching: a two-row pair whose upper row is the lower one reversed with A
# and B exchanged is point-symmetric, each line of A landing on B's

@pytest.mark.parametrize("size", [size for size in PAIRS if size[4] == "ABBA BAAB"])
def test_two_row_pair_is_point_symmetric(size):
    layout, cell = build_cell(ccpair.draw, size, "klayout")
    device = layout.get(cell.name + "_dev")
    x0, y0, x1, y1 = device.bbox(("diff",))
    turn = kdb.Trans(2, False, x0 + x1, y0 + y1)
    flat = layout.to_klayout()
    top = flat.cell(device.name)
    for layer in ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2"):
        shapes = kdb.Region(top.begin_shapes_rec(flat.layer(*DRAWING[layer]))).merged()
        assert not shapes.is_empty()
        assert (shapes ^ shapes.transformed(turn)).is_empty(), layer
    pins = device.pins()
    for a, b in (("DA", "DB"), ("GA", "GB"), ("S", "S")):
        turned = sorted((layer, (x0 + x1 - box[2], y0 + y1 - box[3], x0 + x1 - box[0], y0 + y1 - box[1]))
                        for layer, box in pins[a])
        assert turned == sorted(pins[b])
