import io
import os
import re
import subprocess
import tempfile

import klayout.db as kdb
import pytest

from harlo import backend, netlist
from harlo.checks import rings as ringcheck
from harlo.sizes import CAPACITORS
from harlo.primitives import mimcap
from harlo.tech.layers import DRAWING, LABEL, PIN
from harlo.tech.rules import GENERATOR, RULES
from harlo.templates import mim
from test_templates import off_grid
from tools import extract, floating_nodes

TWO_PF = (22.2, 22.2, 2)


def kit_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    return os.path.join(pdk, "sky130A", "libs.tech", *parts)


# the capacitor corners of the kit's model sections tt, hh and ll, whose
# corner_factor is 1
CORNERS = ("nom", "high", "low")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parameter(name, corner="nom"):
    """A MiM parameter of the kit's parameters_cap_CORNER.spice, at corner_factor 1."""
    with open(kit_file("combined", "continuous", f"parameters_cap_{corner}.spice")) as text:
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}", text.read(), re.M)
    assert match, f"no {name} in the kit's {corner} capacitor corner"
    return float(match[1]) + float(match[2])


def hand_pf(w, l, plates, corner="nom"):
    """C = ca (w + dw)(l + dw) for each plate, with ca in F/um2 and dw in um."""
    ca = parameter("sw_cap_mim_ca", corner)
    dw = parameter("sw_cap_mim_dw", corner) * 1e6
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

    # no met3 beyond the enclosure ring: the bottom plate is the row of plates grown by capm.3
    assert met3.count() == 1 and next(met3.each()).is_box()
    assert met3.bbox() == capm.bbox().enlarged(RULES["capm.3"], RULES["capm.3"])

    # one row of via3 of the rule size along the top edge of each plate, inside capm by capm.4
    geo = mim.MimGeometry(*mim.check_params(w, l, plates))
    assert via3.count() == plates * mim.via_count(round(w * 1000), round(l * 1000))
    assert all(box.bbox().width() == box.bbox().height() == RULES["via3.1"] for box in via3.each())
    assert via3.space_check(RULES["via3.2"]).is_empty()
    assert (via3 - capm).is_empty()
    assert capm.enclosing_check(via3, RULES["capm.4"]).is_empty()
    for polygon in plates_drawn:
        row = via3 & kdb.Region(polygon)
        assert row.count() == mim.via_count(round(w * 1000), round(l * 1000))
        assert {box.bbox().top for box in row.each()} == {polygon.bbox().top - RULES["capm.4"]}
        assert min(box.bbox().left for box in row.each()) == polygon.bbox().left + RULES["capm.4"]

    # met4 covers each row by m4.3 and leaves the plate through its top edge only
    assert met4.enclosing_check(via3, RULES["m4.3"]).is_empty()
    assert met3.enclosing_check(via3, RULES["via3.5"]).is_empty()
    assert met4.count() == 1 and met4.width_check(RULES["m4.1"]).is_empty()
    assert met4.area() >= RULES["m4.4a"]
    origin = kdb.Vector(plates_drawn[0].bbox().left, plates_drawn[0].bbox().bottom)
    drawn = kdb.Region()
    for box in geo.strips + geo.tabs + ([geo.bar] if geo.bar else []):
        drawn.insert(kdb.Box(*box).moved(origin))
    assert (met4 ^ drawn.merged()).is_empty()
    band = RULES["capm.4"] + RULES["via3.1"] + RULES["m4.3"]
    for polygon in plates_drawn:
        over = met4 & kdb.Region(polygon)
        assert over.bbox().bottom == polygon.bbox().top - band
    tab = RULES["via3.1"] + 2 * RULES["m4.3"]
    assert ((met4 & met3) - capm).area() == plates * tab * RULES["capm.3"]

    # no via2 to keep clear of capm (capm.8)
    assert out.find_layer(*DRAWING["via2"]) is None or merged(out, top, "via2").is_empty()


def test_generator_values_follow_their_rules():
    assert GENERATOR["mim_gap"] >= RULES["capm.2a"]
    assert GENERATOR["mim_bar"] >= RULES["m4.1"]
    assert GENERATOR["mim_bar_gap"] >= RULES["m4.2"]
    assert RULES["capm.4"] >= RULES["via3.4"] and RULES["capm.3"] >= 0
    assert mim.LIMITS["side_min"] >= RULES["capm.1"]
    # the longest plate against the shortest stays within capm.6, an aspect ratio of 20
    assert mim.LIMITS["side_max"] <= 20 * mim.LIMITS["side_min"]


def lone_met4_area(stub):
    """met4 of a lone plate with one via3: the pad over the via3 and the tab out to the stub's end."""
    width = RULES["via3.1"] + 2 * RULES["m4.3"]
    reach = RULES["m4.3"] + RULES["via3.1"] + RULES["capm.4"] + RULES["capm.3"] + stub
    return width * reach


def test_stub_is_the_shortest_for_m4_area():
    assert lone_met4_area(GENERATOR["mim_stub"]) >= RULES["m4.4a"]
    assert lone_met4_area(GENERATOR["mim_stub"] - 5) < RULES["m4.4a"]


@pytest.mark.parametrize("w, l, count", [
    (2, 2, 1),           # the smallest plate takes one via3
    (2, 3.995, 1),       # just under two via3 worth of area
    (2, 4, 2),
    (2, 8, 4),           # a full row of four across 2 um
    (2, 10, 4),
    (2.075, 30, 4),      # one 5 nm step short of room for a fifth via3
    (2.08, 30, 5),
    (5, 12.5, 12),
    (22.2, 22.2, 55),
    (30, 30, 74),
])
def test_via_count(w, l, count):
    assert mim.via_count(round(w * 1000), round(l * 1000)) == count


def test_via_row_fits_every_width():
    for w_nm in range(2000, 3500, 5):
        geo = mim.MimGeometry(w_nm, 30000, 1)
        row = geo.via_x[0]
        assert row[0] == RULES["capm.4"]
        assert w_nm - (row[-1] + RULES["via3.1"]) >= RULES["capm.4"]
        # a full row: one more via3 would break capm.4 at the right end
        assert w_nm - (row[-1] + 2 * RULES["via3.1"] + RULES["via3.2"]) < RULES["capm.4"]


# every vertex on the 5 nm grid, on both drawing paths


@pytest.mark.parametrize("path", backend.BACKENDS)
@pytest.mark.parametrize("w, l, plates", CAPACITORS + [(2.005, 3.015, 2), (7.335, 2.105, 3)])
def test_every_vertex_on_the_grid(path, w, l, plates):
    layout = backend.new_layout(backend=path)
    cell = mimcap.draw_capacitor(layout, w, l, plates)
    out = layout.to_klayout()
    assert off_grid(out, out.cell(cell.name)) == {}


# both drawing paths give the same GDS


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

    # C1 lies on the bottom plate outside every capm, C0 on met4 beyond it, B on the ring
    capm = merged(layout, top, "capm")
    for net, (layer, point) in labels.items():
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert merged(layout, top, layer).interacting(probe).count() == 1, net
        assert merged(layout, top, layer, PIN).interacting(probe).count() == 1, net
    c1 = labels["C1"][1]
    assert capm.interacting(kdb.Region(kdb.Box(c1.x - 1, c1.y - 1, c1.x + 1, c1.y + 1))).is_empty()

    # the C1 pin is the lower side of the bottom plate's enclosure ring
    plate = merged(layout, top, "met3").bbox()
    assert merged(layout, top, "met3", PIN).bbox() == kdb.Box(plate.left, plate.bottom, plate.right, capm.bbox().bottom)
    c0 = labels["C0"][1]
    assert merged(layout, top, "met3").interacting(kdb.Region(kdb.Box(c0.x - 1, c0.y - 1, c0.x + 1, c0.y + 1))).is_empty()

    # the capacitor's metal clears the ring's hole by the ring clearance
    ring = merged(layout, top, "tap")
    hole = kdb.Region(kdb.SimplePolygon(list(next(ring.each()).each_point_hole(0))))
    core = merged(layout, top, "met3") + merged(layout, top, "met4")
    assert (core - hole.sized(-GENERATOR["ring_clear"])).is_empty()


@pytest.mark.parametrize("w, l, plates", [TWO_PF, (5, 12.5, 3)])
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


def coupling_ff(text, first, second):
    """Wiring capacitance in fF between the pieces of two nets in an extracted netlist."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line without a value: {line!r}")
        nets = {re.sub(r"__.*$", "", node) for node in words[1:3]}
        if nets == {first, second}:
            total += float(words[3]) * 1e15
    return total


def test_coupling_counts_only_the_two_nets():
    text = "Cw0 B C0__a 1e-15\nCw1 C0__a C1__b 2e-17\nCw2 C1 C0 3e-17\nRw0 C0 C0__a 0.1\nX0 C0__a C1__b m\n"
    assert coupling_ff(text, "C0", "C1") == pytest.approx(0.05)
    assert coupling_ff(text, "C0", "B") == pytest.approx(1.0)
    assert coupling_ff("", "C0", "C1") == 0.0


def test_coupling_of_a_garbled_line_fails():
    with pytest.raises(ValueError):
        coupling_ff("Cw1 C0 C1 2e-17\nCw2 C0 C1 twenty\n", "C0", "C1")
    with pytest.raises(ValueError, match="without a value"):
        coupling_ff("Cw1 C0 C1\n", "C0", "C1")


# the writer against Magic's extraction of the built cell: one extracted
# device per plate, with the w across and the l up that the writer gives
@pytest.mark.parametrize("w, l, plates", CAPACITORS)
def test_writer_matches_magic_extraction(w, l, plates, root, built):
    text = extract(root, mim.cell_name(w, l, plates))
    assert floating_nodes(text, ("C0", "C1", "B")) == set()
    magic = extracted_devices(text)
    [written] = extracted_devices(netlist.capacitor(w, l, plates).text())
    assert written == (mim.MODEL, w, l, plates, "C0", "C1")
    assert magic == [(mim.MODEL, w, l, 1, "C0", "C1")] * plates


# Magic adds the met4 to met3 coupling of the contacts to the kit devices it
# extracts; it must stay within 1% of the kit device at every capacitor corner
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("w, l, plates", CAPACITORS)
def test_extracted_coupling_within_one_percent(w, l, plates, corner, root, built):
    text = extract(root, mim.cell_name(w, l, plates))
    wiring = coupling_ff(text, "C0", "C1")
    assert wiring > 0
    assert wiring <= 0.01 * 1000 * hand_pf(w, l, plates, corner)


# the 2 pF cell, from the model's formula and in ngspice with the kit's model


def test_two_pf_capacitor_by_hand():
    assert TWO_PF in CAPACITORS
    assert hand_pf(*TWO_PF) == pytest.approx(2.0, rel=0.01)
    # square plates from 22.1 um to 22.32 um give 2 pF within 1%; one 5 nm step beyond does not
    for side in (22.1, 22.32):
        assert hand_pf(side, side, 2) == pytest.approx(2.0, rel=0.01)
    for side in (22.095, 22.325):
        assert hand_pf(side, side, 2) != pytest.approx(2.0, rel=0.01)


def test_kit_corners_by_hand():
    # ca and dw of the kit's high and low capacitor corners
    assert parameter("sw_cap_mim_ca", "high") == pytest.approx(2.23e-15)
    assert parameter("sw_cap_mim_dw", "low") == pytest.approx(0.055e-6)
    assert hand_pf(2, 2, 1, "low") == pytest.approx(1.78e-3 * 2.055 ** 2)
    with pytest.raises(FileNotFoundError):
        parameter("sw_cap_mim_ca", "typical")
    with pytest.raises(AssertionError, match="no sw_cap_mim_cb"):
        parameter("sw_cap_mim_cb")


KIT_DECK = """MiM capacitor of 2 pF, kit model alone
.lib {library} tt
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


def test_two_pf_capacitor_in_the_kit_model():
    deck = KIT_DECK.format(library=kit_file("combined", "sky130.lib.spice"))
    with tempfile.TemporaryDirectory(prefix="harlo_mim_") as work:
        with open(os.path.join(work, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        with open(os.path.join(work, "deck.sp"), "w") as out:
            out.write(deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    match = re.search(rf"^c_kit_pf = ({NUMBER})\s*$", run.stdout, re.M)
    assert match, run.stdout[-2000:]
    assert float(match[1]) == pytest.approx(hand_pf(*TWO_PF), rel=0.01)
    assert float(match[1]) == pytest.approx(2.0, rel=0.01)
