import subprocess
import sys

import klayout.db as kdb
import pytest

from harlo import backend, tech
from harlo.sizes import TRANSISTORS
from harlo.primitives import guarded
from harlo.tech.layers import DRAWING, LABEL
from harlo.templates import mos


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, nf", [(0.42, 0.5, 1), (0.42, 20, 1), (100, 0.5, 64)])
def test_limits_accepted(kind, w, l, nf):
    assert mos.check_params(kind, w, l, nf) == (round(w * 1000), round(l * 1000), nf)


@pytest.mark.parametrize("w, l, nf, words", [
    (0.415, 0.5, 1, "below"),       # just under the narrowest finger
    (-1, 0.5, 1, "below"),          # negative width
    (0.42, 0.495, 1, "below"),      # just under the thick-oxide gate length
    (0.42, 0.1, 1, "below"),
    (0.42, 20.005, 1, "above"),     # just past the longest modelled gate
    (100.005, 0.5, 1, "above"),
    (0.42, 0.5, 0, "fingers"),
    (0.42, 0.5, -2, "fingers"),
    (0.42, 0.5, 1.5, "fingers"),
    (0.42, 0.5, 65, "above"),
    (0.4201, 0.5, 1, "grid"),
    ("0.42", 0.5, 1, "number"),
    (None, 0.5, 1, "number"),
])
def test_garbled_parameters_fail(w, l, nf, words):
    with pytest.raises(ValueError, match=words):
        mos.check_params("nfet", w, l, nf)
    layout = backend.new_layout(backend="klayout")
    with pytest.raises(ValueError):
        mos.draw(layout, "nfet", w, l, nf)


def test_unknown_device_kind_fails():
    with pytest.raises(ValueError, match="unknown transistor kind"):
        mos.check_params("nfet_01v8", 1, 0.5, 1)


def test_nokit_fails_with_a_clear_error():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        tech.kit("nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        backend.new_layout(backend="klayout", kit="nokit")


def test_nokit_build_exits_non_zero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "harlo.build", "--out", str(tmp_path), "--kit", "nokit"],
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert "unknown kit 'nokit'" in run.stderr
    assert not list(tmp_path.glob("gds/*.gds"))


def test_unknown_backend_fails():
    with pytest.raises(ValueError, match="unknown backend"):
        backend.new_layout(backend="gdspy")


@pytest.mark.parametrize("nf", [1, 2, 5])
def test_finger_geometry(nf):
    geo = mos.MosGeometry("nfet", 2000, 1000, nf)
    # gates at one pitch, dummies one pitch beyond the outer gates and clear of the diffusion
    starts = [left for left, _ in geo.gates]
    assert all(b - a == geo.pitch for a, b in zip(starts, starts[1:]))
    assert geo.gates[0][0] - geo.dummies[0][0] == geo.pitch
    assert geo.dummies[1][0] - geo.gates[-1][0] == geo.pitch
    assert geo.dummies[0][1] <= geo.diff[0] - tech.rules.RULES["poly.4"]
    assert geo.dummies[1][0] >= geo.diff[2] + tech.rules.RULES["poly.4"]
    # one contact column per source or drain, sources at both ends when nf is even
    assert len(geo.columns) == nf + 1
    assert geo.net[0] == "S" and geo.net[-1] == ("S" if nf % 2 == 0 else "D")


def test_cell_names():
    assert mos.cell_name("nfet", 0.42, 0.5, 1) == "harlo_nfet_w0p42_l0p5_nf1"
    assert mos.cell_name("pfet", 20, 4, 4) == "harlo_pfet_w20_l4_nf4"


def test_signoff_lists_every_grid_cell(root):
    import tomllib
    from harlo.build import grid_cells
    with open(f"{root}/signoff/harlo.toml", "rb") as config:
        listed = tomllib.load(config)["library"]["cells"]
    assert set(grid_cells()) <= set(listed)


# every vertex on the 5 nm grid, also where l or w is an odd multiple of 5 nm


def off_grid(layout, top, grid=5):
    """{(layer, datatype): count} of vertices off the grid, children included."""
    found = {}
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon.transformed(shapes.trans())
                for point in polygon.each_point_hull():
                    if point.x % grid or point.y % grid:
                        info = layout.get_info(index)
                        found[(info.layer, info.datatype)] = found.get((info.layer, info.datatype), 0) + 1
            shapes.next()
    return found


@pytest.mark.parametrize("path", backend.BACKENDS)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, nf", [(2, 0.505, 3), (0.425, 0.515, 2), (2.005, 1.005, 1), (5, 0.5, 4)])
def test_every_vertex_on_the_grid(path, kind, w, l, nf):
    layout = backend.new_layout(backend=path)
    cell = guarded.draw(layout, kind, w, l, nf)[0]
    out = layout.to_klayout()
    assert off_grid(out, out.cell(cell.name)) == {}


def test_off_grid_vertex_is_seen():
    layout = kdb.Layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(*DRAWING["licon"])).insert(kdb.Box(0, 0, 170, 170))
    assert off_grid(layout, top) == {}
    top.shapes(layout.layer(*DRAWING["licon"])).insert(kdb.Box(457, 0, 627, 170))
    assert off_grid(layout, top) == {DRAWING["licon"]: 4}


# dummy gates are tied to the source through poly, licon, li, mcon and met1


def poly_nets(cell, layout, geo):
    """Net name of each dummy gate, then of each gate, probed halfway up the diffusion."""
    x0, y0 = next(placement.xy for placement in cell.placements if placement.name == "M0")
    top = layout.cell(cell.name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    stack = [l2n.make_layer(layout.layer(*DRAWING[name]), name) for name in ("poly", "licon", "li", "mcon", "met1")]
    labels = l2n.make_text_layer(layout.layer(*LABEL["met1"]), "met1_label")
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    l2n.connect(stack[-1], labels)
    l2n.extract_netlist()

    def probe(left, right):
        net = l2n.probe_net(stack[0], kdb.Point(x0 + (left + right) // 2, y0 + geo.w // 2))
        return net.expanded_name() if net is not None else None
    return [probe(*span) for span in geo.dummies], [probe(*span) for span in geo.gates]


@pytest.mark.parametrize("kind, w, l, nf", TRANSISTORS + [("nfet", 2, 1, 3), ("pfet", 1, 0.505, 5)])
def test_dummy_gates_tied_to_source(kind, w, l, nf):
    layout = backend.new_layout(backend="klayout")
    cell = guarded.draw(layout, kind, w, l, nf)[0]
    w_nm, l_nm, nf = mos.check_params(kind, w, l, nf)
    dummies, gates = poly_nets(cell, layout.to_klayout(), mos.MosGeometry(kind, w_nm, l_nm, nf))
    assert dummies == ["S", "S"]
    assert gates == ["G"] * nf


def test_floating_dummy_is_seen():
    layout = backend.new_layout(backend="klayout")
    cell = guarded.draw(layout, "nfet", 2, 1, 2)[0]
    out = layout.to_klayout()
    device = out.cell(cell.name + "_dev")
    licon = device.shapes(out.layer(*DRAWING["licon"]))
    geo = mos.MosGeometry("nfet", 2000, 1000, 2)
    left = geo.dummy_cuts[0]
    for shape in list(licon.each()):
        if shape.box.left == left and shape.box.bottom == geo.dummy_cut_y:
            licon.erase(shape)
    dummies, gates = poly_nets(cell, out, geo)
    assert dummies[0] != "S" and dummies[1] == "S"
