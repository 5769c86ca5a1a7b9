import io
import os
import re
from collections import Counter

import klayout.db as kdb
import pytest

from harlo import backend, netlist
from harlo.checks import rings as ringcheck
from harlo.sizes import RESISTORS
from harlo.primitives import passive
from harlo.tech.layers import DRAWING, LABEL
from harlo.tech.rules import GENERATOR, RULES
from harlo.templates import res
from test_templates import off_grid
from tools import extract

MODEL = "sky130_fd_pr__res_xhigh_po_"


def strings(text):
    """(model, l, r0, r1, sub) of every res_xhigh_po line, nets without Magic's piece suffix."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X" or not any(word.startswith(MODEL) for word in words):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words if word.startswith(MODEL))
        r0, r1, sub = (re.sub(r"__.*$", "", net) for net in words[1:4])
        found.append((model, float(params["l"]), r0, r1, sub))
    return found


def units(text, ports):
    """Counter of (end ports, body nets, model, segment lengths) of each chain of segments.

    Segments that share a node other than a port are one unit, so a chain
    reads the same whether its inner nodes are named by the writer or by Magic.
    """
    devices = strings(text)
    group = list(range(len(devices)))

    def root(i):
        while group[i] != i:
            group[i] = group[group[i]]
            i = group[i]
        return i

    touching = {}
    for i, (_, _, r0, r1, _) in enumerate(devices):
        for node in (r0, r1):
            if node not in ports:
                touching.setdefault(node, []).append(i)
    for members in touching.values():
        for i in members[1:]:
            group[root(i)] = root(members[0])
    chains = {}
    for i, device in enumerate(devices):
        chains.setdefault(root(i), []).append(device)
    found = Counter()
    for chain in chains.values():
        ends = tuple(sorted(node for _, _, r0, r1, _ in chain for node in (r0, r1) if node in ports))
        bodies = tuple(sorted({sub for *_, sub in chain}))
        models = tuple(sorted({model for model, *_ in chain}))
        lengths = tuple(sorted(l for _, l, *_ in chain))
        found[(ends, bodies, models, lengths)] += 1
    return found


def test_generator_values_follow_their_rules():
    assert GENERATOR["res_head"] == RULES["licon.1c"] + RULES["licon.8a"]
    assert GENERATOR["res_slot_pitch"] >= RULES["licon.1b"] + RULES["licon.2c"]
    assert GENERATOR["res_strip_space"] >= RULES["poly.9"]
    assert GENERATOR["via_landing"] >= RULES["via.1a"] + 2 * RULES["via.5a"]
    assert GENERATOR["via_landing"] >= RULES["via.1a"] + 2 * RULES["m2.5"]
    assert GENERATOR["via_landing"] ** 2 >= max(RULES["m1.6"], RULES["m2.6"])
    assert GENERATOR["track_width"] >= max(RULES["m1.1"], GENERATOR["via_landing"])
    assert GENERATOR["track_space"] >= RULES["m1.2"]


# parameter limits


@pytest.mark.parametrize("w, l, segments", [
    (0.35, 0.51, 1), (5.73, 0.51 * 64, 64), (0.35, 500, 1), (1.41, 406, 7), (2.85, 1000, 2)])
def test_limits_accepted(w, l, segments):
    w_nm, l_nm, count, segment = res.check_params(w, l, segments)
    assert (w_nm, l_nm, count) == (round(w * 1000), round(l * 1000), segments)
    assert segment * segments == l_nm


@pytest.mark.parametrize("w, l, segments, words", [
    (0.345, 0.51, 1, "fixed widths"),    # just under the narrowest width
    (5.735, 10, 1, "fixed widths"),      # just over the widest
    (1, 10, 1, "fixed widths"),          # between two widths
    (0.35, 0.505, 1, "below"),           # one grid step under the shortest body
    (0.35, 0.5, 1, "below"),             # the kit generator's lmin
    (0.35, 1.01, 2, "below"),            # long enough, but not per segment
    (0.35, 500.005, 1, "above"),         # one grid step over the longest segment
    (0.35, 1000.01, 2, "above"),
    (1.41, 0.51 * 65, 65, "above"),      # one segment too many
    (1.41, 406, 0, "segments"),
    (1.41, 406, -7, "segments"),
    (1.41, 406, 3.5, "segments"),
    (1.41, 406, True, "segments"),
    (1.41, 406, "7", "segments"),
    (1.41, 406.005, 7, "grid"),          # segments off the 5 nm grid
    (1.41, 406.001, 7, "grid"),
    (1.4101, 406, 7, "grid"),
    (1.41, -1, 1, "below"),
    ("1.41", 406, 7, "number"),
    (None, 406, 7, "number"),
    (1.41, "406", 7, "number"),
    (1.41, None, 7, "number"),
])
def test_garbled_parameters_fail(w, l, segments, words):
    with pytest.raises(ValueError, match=words):
        res.check_params(w, l, segments)
    layout = backend.new_layout(backend="klayout")
    with pytest.raises(ValueError):
        passive.draw_resistor(layout, w, l, segments, False)
    with pytest.raises(ValueError):
        netlist.resistor(w, l, segments)


@pytest.mark.parametrize("well", [None, 1, "nw", "False"])
def test_garbled_well_fails(well):
    with pytest.raises(ValueError, match="well"):
        passive.resistor_name(1.41, 406, 7, well)
    with pytest.raises(ValueError, match="well"):
        passive.draw_resistor(backend.new_layout(backend="klayout"), 1.41, 406, 7, well)
    with pytest.raises(ValueError, match="well"):
        netlist.resistor(1.41, 406, 7, well)


def test_cell_names():
    assert passive.resistor_name(1.41, 406, 7, True) == "harlo_resxhigh_w1p41_l406_s7_nw"
    assert passive.resistor_name(1.41, 406, 7, False) == "harlo_resxhigh_w1p41_l406_s7"
    assert passive.resistor_name(0.35, 0.51, 1, False) == "harlo_resxhigh_w0p35_l0p51_s1"


# heads: as many slots as rpm.1g to rpm.1k allow, inside the poly by licon.8a


@pytest.mark.parametrize("w_nm, count", [(350, 1), (690, 1), (1410, 2), (2850, 4), (5730, 8)])
def test_slots_per_head(w_nm, count):
    lefts = res.slots(w_nm)
    assert len(lefts) == count
    size = RULES["licon.1b"]
    assert lefts[0] >= RULES["licon.8a"] and lefts[-1] + size <= w_nm - RULES["licon.8a"]
    assert all(b - a - size >= RULES["licon.2c"] for a, b in zip(lefts, lefts[1:]))
    assert all(x % 5 == 0 for x in lefts)


def test_slots_drawn_per_head():
    layout = backend.new_layout(backend="klayout")
    cell = res.draw(layout, 2.85, 30, 3)
    out = layout.to_klayout()
    licon = kdb.Region(out.cell(cell.name).shapes(out.layer(*DRAWING["licon"])))
    sizes = Counter((box.width(), box.height()) for box in (polygon.bbox() for polygon in licon.each()))
    assert sizes == {(RULES["licon.1b"], RULES["licon.1c"]): 3 * 2 * 4}


# netlist


@pytest.mark.parametrize("w, l, segments, well", RESISTORS)
def test_writer_lines(w, l, segments, well):
    text = netlist.resistor(w, l, segments, well).text()
    name = passive.resistor_name(w, l, segments, well)
    assert text.startswith(f".subckt {name} R0 R1 B\n")
    assert text.rstrip().endswith(f".ends {name}")
    lines = [line for line in text.splitlines() if line.startswith("XR")]
    assert len(lines) == segments
    for line in lines:
        assert re.fullmatch(rf"XR\d+ \S+ \S+ B {res.model(w)} l=[0-9.]+", line), line
    found = strings(text)
    assert found[0][2] == "R0" and found[-1][3] == "R1"
    assert all(a[3] == b[2] for a, b in zip(found, found[1:]))
    assert sum(l_seg for _, l_seg, *_ in found) == pytest.approx(l)


@pytest.mark.parametrize("w", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_model_is_a_kit_subcircuit(w):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    with open(os.path.join(pdk, "sky130A", "libs.tech", "combined", "rescap",
                           "sky130_fd_pr__model__res.model.spice")) as models:
        text = models.read()
    assert re.search(rf"^\.subckt\s+{res.model(w)}\s+r0 r1 sub\b", text, re.M)
    assert res.model(w).endswith(f"_{w:.2f}".replace(".", "p"))


def test_writer_refuses_garbled_lengths():
    sub = netlist.Subckt("x", ["R0", "R1", "B"])
    with pytest.raises(ValueError):
        sub.res_xhigh("R0", "R1", "B", 1.41, 0)
    with pytest.raises(ValueError):
        sub.res_xhigh("R0", "R1", "B", 1.41, "58")
    with pytest.raises(ValueError):
        sub.res_xhigh("R0", "R1", "B", 1.4, 58)


def test_chains_read_alike():
    written = "XR0 R0 mid1 B m_1p41 l=58\nXR1 mid1 R1 B m_1p41 l=58\n".replace("m_", MODEL)
    magic = "X0 net_1_2 R1__label1xt0 B__x sm l=58\nX1 R0 net_1_2__a_1 B sm l=58\n".replace("sm", MODEL + "1p41")
    assert units(written, ("R0", "R1", "B")) == units(magic, ("R0", "R1", "B"))
    # the same chain with its body on R0 reads differently
    assert units(written, ("R0", "R1", "B")) != units(magic.replace(" B sky", " R0 sky"), ("R0", "R1", "B"))


# the writer against Magic's extraction of each built cell: the model, the l
# of every segment, one chain from R0 to R1, and the body on B


@pytest.mark.parametrize("w, l, segments, well", RESISTORS)
def test_writer_matches_magic_extraction(w, l, segments, well, root, built):
    name = passive.resistor_name(w, l, segments, well)
    text = extract(root, name)
    ports = ("R0", "R1", "B")
    assert units(text, ports) == units(netlist.resistor(w, l, segments, well).text(), ports)
    assert len(strings(text)) == segments


# the grid cells: rings, grid, both drawing paths


@pytest.mark.parametrize("w, l, segments, well", RESISTORS)
def test_grid_cell_ring_and_ports(w, l, segments, well, built):
    name = passive.resistor_name(w, l, segments, well)
    path = os.path.join(built, "gds", name + ".gds")
    stream = io.StringIO()
    assert ringcheck.check(path, None, stream) == 0, stream.getvalue()
    out = stream.getvalue().splitlines()
    kind = "n" if well else "p"
    assert len(out) == 1 and out[0].startswith(f"closed ring harlo_{kind}tapring_"), out
    layout = kdb.Layout()
    layout.read(path)
    top = layout.cell(name)
    labels = [shape.text for shape in top.shapes(layout.layer(*LABEL["met1"])).each() if shape.is_text()]
    assert sorted(text.string for text in labels) == ["B", "R0", "R1"]


def flat_region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[name]))).merged()


@pytest.mark.parametrize("w, l, segments, well", RESISTORS)
def test_spacings_the_decks_do_not_hold(w, l, segments, well, built):
    # poly.9 to the tap, rpm.6 from urpm to nsdm, rpm.3 to rpm.5 around the poly
    name = passive.resistor_name(w, l, segments, well)
    layout = kdb.Layout()
    layout.read(os.path.join(built, "gds", name + ".gds"))
    top = layout.cell(name)
    poly, tap = flat_region(layout, top, "poly"), flat_region(layout, top, "tap")
    urpm, nsdm = flat_region(layout, top, "urpm"), flat_region(layout, top, "nsdm")
    assert poly.separation_check(tap, RULES["poly.9"]).is_empty()
    assert urpm.separation_check(nsdm, RULES["rpm.6"]).is_empty()
    assert (poly - urpm).is_empty() and (poly - flat_region(layout, top, "psdm")).is_empty()
    for layer, rule in (("urpm", "rpm.3"), ("psdm", "rpm.4"), ("npc", "rpm.5")):
        assert flat_region(layout, top, layer).enclosing_check(poly, RULES[rule]).is_empty(), layer
    assert urpm.width_check(RULES["urpm.1a"]).is_empty()


@pytest.mark.parametrize("path", backend.BACKENDS)
@pytest.mark.parametrize("w, l, segments", [(0.69, 3.015, 3), (2.85, 20.01, 2), (0.35, 0.515, 1), (5.73, 1.53, 3)])
def test_every_vertex_on_the_grid(path, w, l, segments):
    for well in (False, True):
        layout = backend.new_layout(backend=path)
        cell = passive.draw_resistor(layout, w, l, segments, well)
        out = layout.to_klayout()
        assert off_grid(out, out.cell(cell.name)) == {}
