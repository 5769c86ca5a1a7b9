import subprocess
import sys

import pytest

from harlo import backend, tech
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
