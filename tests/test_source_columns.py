import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies", "source_columns"))
import source_terminals  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "source_columns.spice")


def figures(capsys, path):
    source_terminals.resistance(str(path), "case")
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", capsys.readouterr().out, re.M)}


def reordered(tmp_path, text):
    # devices listed last to first
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    path = tmp_path / "reordered.spice"
    path.write_text("\n".join(others[:2] + devices[::-1] + others[2:]) + "\n")
    return path


def test_resistances_against_hand_values(capsys):
    # o0: 90 + 4 || (10 + 6) = 93.2; o1: 90 + 6 || (10 + 4) = 94.2; inner: 14 || 14 = 7
    assert figures(capsys, CASE) == {
        "case_x0_outer_source_ohm": 93.2, "case_x3_outer_source_ohm": 94.2,
        "case_x1_inner_source_ohm": 7.0, "case_x2_inner_source_ohm": 7.0}


def test_device_order_does_not_matter(tmp_path, capsys):
    with open(CASE) as case:
        path = reordered(tmp_path, case.read())
    assert figures(capsys, path) == figures(capsys, CASE)


def test_tied_copy(tmp_path, capsys):
    tied = tmp_path / "tied.spice"
    source_terminals.tie(CASE, str(tied))
    text = tied.read_text()
    assert ".subckt cell_tied D G S B" in text and ".ends cell_tied" in text
    # one tie from each end column to each inner terminal; both inner terminals are node i
    assert sorted(re.findall(r"^Rtie\d+ (\S+) (\S+) 1e-3$", text, re.M)) == [("o0", "i")] * 2 + [("o1", "i")] * 2
    # every source terminal now sees the inner 7 ohm in parallel with the outer
    # network, 47.45 ohm from S to the joined node: 6.10 ohm
    values = figures(capsys, tied)
    assert all(abs(value - 6.10) < 0.01 for value in values.values()), values


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".subckt cell D G S B", "* no subcircuit line"), "no .subckt"),
    (lambda text: text.replace(".subckt cell D G S B", ".subckt cell D G SRC B"), "no port S"),
    (lambda text: text.replace("as=5.8", "as=3.7"), "expected two end source columns"),
])
def test_garbled_netlist_fails(tmp_path, capsys, change, words):
    with open(CASE) as case:
        path = tmp_path / "garbled.spice"
        path.write_text(change(case.read()))
    with pytest.raises(SystemExit, match=words):
        source_terminals.resistance(str(path), "case")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        source_terminals.resistance(str(tmp_path / "absent.spice"), "case")
