import os
import re
import shutil
import subprocess
from collections import Counter

import pytest

from harlo import netlist
from harlo.grid import TRANSISTORS
from harlo.templates import mos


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


def floating_nodes(text, ports):
    """Nodes of the R, C and X lines that are neither a port nor a piece of one (PORT__...)."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "RCX":
            continue
        count = 4 if words[0][0].upper() == "X" else 2
        nodes.update(words[1:1 + count])
    return {node for node in nodes if re.sub(r"__.*$", "", node) not in ports and node != "0"}


def test_floating_node_is_seen():
    text = "X0 D G S__a B model w=1\nCw0 B net_1_14_1_61 1.2e-14\nRw1 S S__a 4.1\n"
    assert floating_nodes(text, ("D", "G", "S", "B")) == {"net_1_14_1_61"}
    assert floating_nodes(text.replace("net_1_14_1_61", "G__b"), ("D", "G", "S", "B")) == set()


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
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    name = mos.cell_name(kind, w, l, nf)
    run = subprocess.run(["signoff", "extract", "signoff/harlo.toml", name], cwd=root,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    with open(os.path.join(root, "build", "extracted", name + ".spice")) as extracted:
        text = extracted.read()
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
