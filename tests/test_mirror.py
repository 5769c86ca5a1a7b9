import re
from collections import Counter

import pytest

from harlo import netlist, sizes
from harlo.primitives import mirror
from tools import extract


def device_lines(sub):
    return [line.split() for line in sub.lines]


@pytest.mark.parametrize("size", sizes.MIRRORS)
def test_netlist_lists_reference_outputs_and_dummies(size):
    kind, w, l, nf, ratio = size
    lines = device_lines(netlist.mirror(*size))
    assert [words[1:5] for words in lines] == [["IN", "IN", "S", "B"], ["OUT", "IN", "S", "B"], ["S", "S", "S", "B"]]
    assert [words[-1] for words in lines] == [f"m={nf}", f"m={nf * ratio}", "m=2"]
    assert all(f"w={netlist.fmt(w)}" in words and f"l={netlist.fmt(l)}" in words for words in lines)


@pytest.mark.parametrize("ratio", [1, 2, 7, 8])
def test_reference_in_the_middle(ratio):
    units = mirror.units(ratio)
    assert units.count("A") == 1 and units.count("B") == ratio
    left = units.index("A")
    assert left == ratio // 2 and len(units) - 1 - left == ratio - ratio // 2


@pytest.mark.parametrize("ratio", [0, -1, 1.5, True, "7"])
def test_bad_ratio_refused(ratio):
    with pytest.raises(ValueError, match="mirror ratio"):
        mirror.cell_name("nfet", 4, 2, 2, ratio)


@pytest.mark.parametrize("nf", [-2, 0, 1, 3, 2.0])
def test_bad_finger_count_refused(nf):
    with pytest.raises(ValueError, match="fingers per unit"):
        mirror.cell_name("nfet", 4, 2, nf, 7)


def test_bad_kind_and_too_many_fingers_refused():
    with pytest.raises(ValueError, match="kind"):
        mirror.cell_name("nokit", 4, 2, 2, 7)
    with pytest.raises(ValueError, match="a row draws"):
        mirror.cell_name("nfet", 4, 2, 2, 31)


def test_extracted_fingers(root):
    kind, w, l, nf, ratio = sizes.MIRRORS[1]
    name = netlist.mirror(kind, w, l, nf, ratio).name
    fingers = Counter()
    for line in extract(root, name).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        d, g, s = (re.sub(r"__.*$", "", node) for node in words[1:4])
        # Magic may write a finger's drain and source either way round
        terminals = tuple(sorted((d, s)))
        fingers[(terminals, g)] += 1
    assert fingers == Counter({(("IN", "S"), "IN"): nf, (("OUT", "S"), "IN"): nf * ratio,
                               (("S", "S"), "S"): 2})
