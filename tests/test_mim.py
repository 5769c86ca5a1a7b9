import io
import os
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from harlo import backend, netlist
from harlo.build import build_cell
from harlo.checks import capacitance
from harlo.checks import rings as ringcheck
from harlo.grid import CAPACITORS
from harlo.primitives import mimcap
from harlo.tech.layers import DRAWING, LABEL, PIN
from harlo.tech.rules import GENERATOR, RULES
from harlo.templates import mim
from test_backends import assert_same_gds, write_both
from test_templates import off_grid

HVAMP = (22.2, 22.2, 2)


def kit_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    return os.path.join(pdk, "sky130A", "libs.tech", *parts)


def nominal(name):
    """The nominal value of a MiM parameter in the kit's parameters_cap_nom.spice."""
    with open(kit_file("combined", "continuous", "parameters_cap_nom.spice")) as text:
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.e]+)\+corner_factor\*0\.0\}}", text.read(), re.M)
    assert match, f"no nominal {name} in the kit"
    return float(match[1])


def hand_pf(w, l, plates):
    """C = ca (w + dw)(l + dw) for each plate, with ca in F/um2 and dw in um."""
    ca = nominal("sw_cap_mim_ca")
    dw = nominal("sw_cap_mim_dw") * 1e6
    return 1e12 * ca * (w + dw) * (l + dw) * plates


def layout_of(cell_layout, name):
    out = cell_layout.to_klayout()
    return out, out.cell(name)


def merged(layout, cell, name, purpose=DRAWING):
    index = layout.find_layer(*purpose[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# parameter limits


@pytest.mark.parametrize("w, l, plates", [(2, 2, 1), (30, 30, 1), (2, 30, 16), (2.005, 29.995, 3)])
def test_limits_accepted(w, l, plates):
    assert mim.check_params(w, l, plates) == (round(w * 1000), round(l * 1000), plates)


@pytest.mark.parametrize("w, l, plates, words", [
    (1.995, 2, 1, "below the 2 um"),      # just under the smallest plate
    (2, 1.995, 1, "below the 2 um"),
    (30.005, 2, 1, "above the 30 um"),    # just past the largest plate
    (2, 30.005, 1, "above the 30 um"),
    (2, 2, 0, "whole number"),
    (2, 2, 17, "above the 16 plates"),
    (-2, 2, 1, "below"),
    (2.001, 2, 1, "grid"),
    ("2", 2, 1, "number"),
    (2, None, 1, "number"),
    (True, 2, 1, "number"),
    (float("nan"), 2, 1, "finite"),
    (2, float("inf"), 1, "finite"),
    (2, 2, 1.5, "whole number"),
    (2, 2, "2", "whole number"),
    (2, 2, True, "whole number"),
])
def test_garbled_parameters_fail(w, l, plates, words):
    with pytest.raises(ValueError, match=words):
        mim.check_params(w, l, plates)
    with pytest.raises(ValueError):
        mim.draw(backend.new_layout(backend="klayout"), w, l, plates)
    with pytest.raises(ValueError):
        netlist.capacitor(w, l, plates)


def test_cell_names():
    assert mim.cell_name(22.2, 22.2, 2) == "harlo_mim_w22p2_l22p2_n2"
    assert mim.cell_name(2, 2, 1) == "harlo_mim_w2_l2_n1"
    assert mim.cell_name(5, 12.5, 3) == "harlo_mim_w5_l12p5_n3"


# drawn geometry against the rules


@pytest.mark.parametrize("w, l, plates", CAPACITORS + [(2.005, 3.015, 2), (29.995, 2, 5)])
def test_geometry_keeps_the_rules(w, l, plates):
    layout = backend.new_layout(backend="klayout")
    cell = mimcap.draw_capacitor(layout, w, l, plates)
    out, top = layout_of(layout, cell.name)
    capm = merged(out, top, "capm")
    met3 = merged(out, top, "met3")
    met4 = merged(out, top, "met4")
    via3 = kdb.Region(top.begin_shapes_rec(out.find_layer(*DRAWING["via3"])))

    # one rectangle of w x l per plate, capm.2a apart
    plates_drawn = sorted(capm.each(), key=lambda polygon: polygon.bbox().left)
    assert len(plates_drawn) == plates
    for polygon in plates_drawn:
        assert polygon.is_box()
        assert (polygon.bbox().width(), polygon.bbox().height()) == (round(w * 1000), round(l * 1000))
    for left, right in zip(plates_drawn, plates_drawn[1:]):
        assert right.bbox().left - left.bbox().right >= RULES["capm.2a"]
    assert capm.width_check(RULES["capm.1"]).is_empty()
    assert capm.space_check(RULES["capm.2a"]).is_empty()

    # one met3 bottom plate under every capm, so no two bottom plates face each other (capm.2b)
    assert met3.count() == 1
    assert (capm - met3).is_empty()
    assert met3.enclosing_check(capm, RULES["capm.3"]).is_empty()

    # via3 of the rule size, inside capm by capm.4 and under met4 by m4.3
    assert via3.count() > 0
    assert all(box.bbox().width() == box.bbox().height() == RULES["via3.1"] for box in via3.each())
    assert via3.space_check(RULES["via3.2"]).is_empty()
    assert (via3 - capm).is_empty()
    assert capm.enclosing_check(via3, RULES["capm.4"]).is_empty()
    assert met4.enclosing_check(via3, RULES["m4.3"]).is_empty()
    assert met3.enclosing_check(via3, RULES["via3.5"]).is_empty()
    assert met4.count() == 1 and met4.width_check(RULES["m4.1"]).is_empty()

    # no via2 to keep clear of capm (capm.8)
    assert out.find_layer(*DRAWING["via2"]) is None or merged(out, top, "via2").is_empty()


def test_generator_values_follow_their_rules():
    assert GENERATOR["mim_gap"] >= RULES["capm.2a"]
    assert GENERATOR["mim_met4_inset"] == RULES["capm.4"] - RULES["m4.3"]
    assert GENERATOR["mim_strap"] >= RULES["m3.1"]
    assert RULES["capm.4"] >= RULES["via3.4"] and RULES["capm.3"] >= 0
    assert mim.LIMITS["side_min"] >= RULES["capm.1"]
    # the longest plate against the shortest stays within capm.6, an aspect ratio of 20
    assert mim.LIMITS["side_max"] <= 20 * mim.LIMITS["side_min"]


def test_via_row_keeps_capm4_at_both_ends():
    for length in range(2000, 3000, 5):
        row = mim.via_row(0, length)
        assert row[0] >= RULES["capm.4"]
        assert length - (row[-1] + RULES["via3.1"]) >= RULES["capm.4"]
        assert all(x % 5 == 0 for x in row)


# every vertex on the 5 nm grid, on both drawing paths


@pytest.mark.parametrize("path", backend.BACKENDS)
@pytest.mark.parametrize("w, l, plates", CAPACITORS + [(2.005, 3.015, 2), (7.335, 2.105, 3)])
def test_every_vertex_on_the_grid(path, w, l, plates):
    layout = backend.new_layout(backend=path)
    cell = mimcap.draw_capacitor(layout, w, l, plates)
    out = layout.to_klayout()
    assert off_grid(out, out.cell(cell.name)) == {}


# both drawing paths give the same GDS


@pytest.mark.parametrize("w, l, plates", CAPACITORS, ids=lambda value: str(value))
def test_capacitor_paths_match(tmp_path, w, l, plates):
    top = mim.cell_name(w, l, plates)

    def build(name):
        layout, cell = build_cell(mimcap.draw_capacitor, (w, l, plates), name)
        assert cell.name == top
        return layout

    files, layouts = write_both(tmp_path, build, top)
    assert set(layouts["laygo2"].paths.values()) == {"laygo2"}
    assert set(layouts["klayout"].paths.values()) == {"klayout"}
    assert_same_gds(files["laygo2"], files["klayout"], top)
    for name in layouts["klayout"].cells:
        assert layouts["laygo2"].get(name).bbox() == layouts["klayout"].get(name).bbox()
        assert layouts["laygo2"].get(name).pins() == layouts["klayout"].get(name).pins()


# the built cells: ring, pins and netlist


def ring_lines(path):
    out = io.StringIO()
    status = ringcheck.check(path, None, out)
    return status, out.getvalue().splitlines()


@pytest.mark.parametrize("w, l, plates", CAPACITORS)
def test_grid_cell_in_a_closed_p_ring(w, l, plates, built):
    name = mim.cell_name(w, l, plates)
    path = os.path.join(built, "gds", name + ".gds")
    status, lines = ring_lines(path)
    assert status == 0 and len(lines) == 1 and lines[0].startswith("closed ring harlo_ptapring_"), lines

    layout = kdb.Layout()
    layout.read(path)
    top = layout.cell(name)
    labels = {}
    for layer in ("met1", "met3", "met4"):
        for shape in top.shapes(layout.layer(*LABEL[layer])).each():
            labels[shape.text.string] = (layer, shape.text.trans.disp)
    assert {net: layer for net, (layer, _) in labels.items()} == {"B": "met1", "C1": "met3", "C0": "met4"}

    # C1 lies on the bottom plate outside every capm, C0 on the met4 sheet, B on the ring
    capm = merged(layout, top, "capm")
    for net, (layer, point) in labels.items():
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert merged(layout, top, layer).interacting(probe).count() == 1, net
        assert merged(layout, top, layer, PIN).interacting(probe).count() == 1, net
    c1 = labels["C1"][1]
    assert capm.interacting(kdb.Region(kdb.Box(c1.x - 1, c1.y - 1, c1.x + 1, c1.y + 1))).is_empty()

    # the capacitor's metal clears the ring's hole by the ring clearance
    ring = merged(layout, top, "tap")
    hole = kdb.Region(kdb.SimplePolygon(list(next(ring.each()).each_point_hole(0))))
    core = merged(layout, top, "met3") + merged(layout, top, "met4")
    assert (core - hole.sized(-GENERATOR["ring_clear"])).is_empty()


@pytest.mark.parametrize("w, l, plates", [HVAMP, (5, 12.5, 3)])
def test_writer_line(w, l, plates):
    text = netlist.capacitor(w, l, plates).text()
    name = mim.cell_name(w, l, plates)
    assert text.splitlines() == [
        f".subckt {name} C0 C1 B",
        f"XC0 C0 C1 sky130_fd_pr__cap_mim_m3_1 w={netlist.fmt(w)} l={netlist.fmt(l)} m={plates}",
        f".ends {name}",
    ]


def test_model_is_a_kit_subcircuit():
    with open(kit_file("combined", "continuous", "models_capacitors.spice")) as models:
        text = models.read()
    assert re.search(rf"^\.subckt\s+{mim.MODEL}\s+c0\s+c1\b", text, re.M)


def test_magic_extracts_the_model_with_w_and_l():
    # Magic's device line names the terminals (top plate, then met3) and the sizes it writes
    with open(kit_file("magic", "sky130A.tech")) as tech:
        text = tech.read()
    assert re.search(rf"^\s*device\s+csubcircuit\s+{mim.MODEL}\s+\*mimcap\s+\*m3\s+w=w\s+l=l\s*$", text, re.M)


def floating_nodes(text, ports):
    """Nodes of the R, C and X lines that are neither a port nor a piece of one (PORT__...)."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "RCX":
            continue
        if words[0][0].upper() == "X":
            words = words[:next(k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__"))]
        else:
            words = words[:3]
        nodes.update(words[1:])
    return {node for node in nodes if re.sub(r"__.*$", "", node) not in ports and node != "0"}


def test_floating_node_is_seen():
    text = f"X0 C0__a C1 {mim.MODEL} l=2 w=2\nCw0 B net_3_1 1e-15\nRw0 C0 C0__a 0.1\n"
    assert floating_nodes(text, ("C0", "C1", "B")) == {"net_3_1"}
    assert floating_nodes(text.replace("net_3_1", "C1__b"), ("C0", "C1", "B")) == set()


def extracted_devices(text):
    """(model, w, l, top net, bottom net) of every MiM line."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X" or mim.MODEL not in words:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [re.sub(r"__.*$", "", net) for net in words[1:3]]
        found.append((words[3], float(params["w"]), float(params["l"]), int(params.get("m", 1)), *nets))
    return found


# the writer against Magic's extraction of the built cell: one extracted
# device per plate, with the w across and the l up that the writer gives
@pytest.mark.parametrize("w, l, plates", CAPACITORS)
def test_writer_matches_magic_extraction(w, l, plates, root, built):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    name = mim.cell_name(w, l, plates)
    run = subprocess.run(["signoff", "extract", "signoff/harlo.toml", name], cwd=root,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    with open(os.path.join(root, "build", "extracted", name + ".spice")) as extracted:
        text = extracted.read()
    assert floating_nodes(text, ("C0", "C1", "B")) == set()
    magic = extracted_devices(text)
    [written] = extracted_devices(netlist.capacitor(w, l, plates).text())
    assert written == (mim.MODEL, w, l, plates, "C0", "C1")
    assert magic == [(mim.MODEL, w, l, 1, "C0", "C1")] * plates


# the 2 pF of hvamp, by hand and in ngspice with the kit's model


def test_hvamp_capacitor_by_hand():
    assert HVAMP in CAPACITORS
    assert hand_pf(*HVAMP) == pytest.approx(2.0, rel=0.01)
    # square plates from 22.1 um to 22.32 um give 2 pF within 1%; one 5 nm step beyond does not
    for side in (22.1, 22.32):
        assert hand_pf(side, side, 2) == pytest.approx(2.0, rel=0.01)
    for side in (22.095, 22.325):
        assert hand_pf(side, side, 2) != pytest.approx(2.0, rel=0.01)


KIT_DECK = """MiM capacitor of hvamp, kit model alone
vdrive c0 0 dc 0 ac 1
vkit c1 0 0
xkit c0 c1 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=2
.control
set num_threads=1
ac lin 1 1k 1k
let c_kit_pf = 1e12 * mag(i(vkit)) / (2 * pi * 1e3)
echo "c_kit_pf = $&c_kit_pf"
.endc
.end
"""


def test_hvamp_capacitor_in_the_kit_model():
    found = capacitance.simulate(KIT_DECK, "tt", names=("c_kit_pf",))
    assert found["c_kit_pf"] == pytest.approx(hand_pf(*HVAMP), rel=0.01)
    assert found["c_kit_pf"] == pytest.approx(2.0, rel=0.01)


# the capacitance measurement itself


def test_figures_read_only_named_numbers():
    text = "c_ratio = 1.0434\nc_kit_pf = 1.99809\nnote = n/a\nc_cell_pf = 2.0848e+00 pF\nNote: done\n"
    assert capacitance.figures(text) == {"c_ratio": 1.0434, "c_kit_pf": 1.99809}


def test_unknown_section_fails():
    with pytest.raises(ValueError, match="unknown model section 'hl_mm'"):
        capacitance.deck(KIT_DECK, "hl_mm")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        capacitance.deck(KIT_DECK, "tt", (str(tmp_path / "absent.spice"),))
    assert capacitance.main([str(tmp_path / "absent.spice"), "tt"]) == 1


def test_deck_without_title_fails():
    with pytest.raises(ValueError, match="title"):
        capacitance.deck("", "tt")


def test_missing_figure_fails():
    quiet = KIT_DECK.replace('echo "c_kit_pf = $&c_kit_pf"\n', "")
    with pytest.raises(RuntimeError, match="no c_kit_pf"):
        capacitance.simulate(quiet, "tt", names=("c_kit_pf",))


def test_garbled_deck_fails():
    garbled = KIT_DECK.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_9")
    with pytest.raises(RuntimeError):
        capacitance.simulate(garbled, "tt", names=("c_kit_pf",))
