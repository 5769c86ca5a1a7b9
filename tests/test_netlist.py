import os
import re
from collections import Counter

import pytest

from harlo import netlist
from harlo.sizes import TRANSISTORS
from harlo.templates import mos
from tools import extract, floating_nodes


def devices(text):
    """(model, w, l, nf, m) of every transistor line, and its terminal nets."""
    found = []
    for line in text.splitlines():
        if not line[:1].upper() == "X" or "_g5v0d10v5" not in line:
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = [re.sub(r"__.*$", "", net) for net in words[1:5]]
        found.append(((model, float(params["w"]), float(params["l"]), int(params.get("nf", 1)),
                       int(params.get("m", 1))), nets))
    return found


def test_floating_node_is_seen():
    text = f"X0 D G S__a B {mos.MODELS['nfet']} w=1\nCw0 B net_1_14_1_61 1.2e-14\nRw1 S S__a 4.1\n"
    assert floating_nodes(text, ("D", "G", "S", "B")) == {"net_1_14_1_61"}
    assert floating_nodes(text.replace("net_1_14_1_61", "G__b"), ("D", "G", "S", "B")) == set()
    with pytest.raises(ValueError, match="no kit model"):
        floating_nodes("X0 D G S B model w=1\n", ("D", "G", "S", "B"))


@pytest.mark.parametrize("kind, w, l, nf", TRANSISTORS)
def test_writer_line(kind, w, l, nf):
    text = netlist.transistor(kind, w, l, nf).text()
    assert text.startswith(f".subckt {mos.cell_name(kind, w, l, nf)} D G S B\n")
    assert text.rstrip().endswith(f".ends {mos.cell_name(kind, w, l, nf)}")
    [(size, nets)] = devices(text)
    assert size == (mos.MODELS[kind], w, l, 1, nf)
    assert nets == ["D", "G", "S", "B"]


@pytest.mark.parametrize("kind", sorted(mos.MODELS))
def test_model_is_a_kit_subcircuit(kind):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    with open(os.path.join(pdk, "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")) as models:
        text = models.read()
    assert re.search(rf"^\.subckt\s+{mos.MODELS[kind]}\s+d g s b\b", text, re.M)
    assert mos.MODELS[kind].startswith(f"sky130_fd_pr__{kind}_")


def test_sizes_written_without_float_noise():
    assert netlist.fmt(0.42) == "0.42"
    assert netlist.fmt(20.0) == "20"
    assert netlist.fmt(0.1 + 0.2) == "0.3"


def test_writer_refuses_garbled_sizes():
    sub = netlist.Subckt("x", ["D", "G", "S", "B"])
    with pytest.raises(ValueError):
        sub.mos("nfet", "D", "G", "S", "B", -1, 0.5)
    with pytest.raises(ValueError):
        sub.mos("nfet", "D", "G", "S", "B", 1, 0.45)


# the writer against Magic's extraction of the drawn cell: per-finger w and l,
# one extracted device per finger, and the same terminals
@pytest.mark.parametrize("kind, w, l, nf", [("nfet", 2, 1, 4), ("pfet", 5, 2, 6), ("nfet", 0.42, 0.5, 1),
                                            ("nfet", 20, 4, 4), ("pfet", 20, 4, 4)])
def test_writer_matches_magic_extraction(kind, w, l, nf, root, built):
    name = mos.cell_name(kind, w, l, nf)
    text = extract(root, name)
    magic = devices(text)
    # every extracted node is a port or a piece of one, so no poly or metal floats;
    # a pfet cell has no substrate tap of its own, and Magic names its substrate
    # untied_substrate, which the parent ties
    substrate = {"untied_substrate"} if kind == "pfet" else set()
    assert floating_nodes(text, ("D", "G", "S", "B")) == substrate
    [(written, nets)] = devices(netlist.transistor(kind, w, l, nf).text())
    model, ww, wl, wnf, wm = written
    sizes = Counter(size for size, _ in magic)
    assert sizes == Counter({(model, ww, wl, wnf, 1): wm})
    for _, terminals in magic:
        assert terminals[1] == "G" and terminals[3] == "B"
        assert sorted(terminals[0::2]) == ["D", "S"]


def test_mismatch_scales_with_the_fingers():
    sub = netlist.Subckt("t", ("D", "G", "S", "B"))
    sub.mos("pfet", "D", "G", "S", "B", 10, 2, 7, name="XMP1", mismatch=True)
    sub.mos("pfet", "D", "G", "S", "B", 10, 2, 7)
    assert sub.lines[0] == "XMP1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 m=7 mult=7"
    assert sub.lines[1].endswith(" m=7")


def test_named_unit_segments():
    sub = netlist.Subckt("t", ("A", "B"))
    names = sub.res_unit("A", "B", "A", 1.41, 406, 7, prefix="r4_", name="XR4")
    assert names == [f"XR4_{k}" for k in range(7)]
    assert sub.lines[0] == "XR4_0 A r4_mid1 A sky130_fd_pr__res_xhigh_po_1p41 l=58"
    assert sub.lines[-1] == "XR4_6 r4_mid6 B A sky130_fd_pr__res_xhigh_po_1p41 l=58"
    assert netlist.Subckt("u", ()).res_unit("A", "B", "A", 1.41, 406, 7) == [f"XR{k}" for k in range(7)]
