import bisect
import math
import os
import re
import subprocess
import sys

import pytest

from blocks.hvamp.figures import dc as hvamp_dc
from blocks.hvamp.figures.dc import DAC_CODES, DAC_STEP, GRID, IREF, RawError, RunError
from harlo.figures import post
from harlo.figures.raw import read_raw

from tools import write_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")

# VIN of blocks/hvamp/benches/hvamp_dc.sp as (time, volts)
PWL = ((0, 0.4316), (2e-3, 0), (2.5e-3, 0), (20.5e-3, 0.9), (21e-3, 0.9), (39e-3, 0))
RAIL = 10.0


def linear(vin, direction):
    return 11 * vin + 3e-3


def bench(vout_of=linear, pwl=PWL, step=20e-6):
    """Vectors of a bench run whose VOUT is vout_of(VIN, +1 rising, -1 falling, 0 holding)."""
    times = [point * step for point in range(round(pwl[-1][0] / step) + 1)]
    starts = [corner[0] for corner in pwl]
    vectors = {name: [] for name in ("time", "v(vin)", "v(vout)", "v(fb)", "v(vdd)", "v(vddhv)", "i(vddhv)", IREF)}
    for time in times:
        segment = min(max(bisect.bisect_left(starts, time) - 1, 0), len(pwl) - 2)
        (t0, v0), (t1, v1) = pwl[segment], pwl[segment + 1]
        vin = v0 + (v1 - v0) * min((time - t0) / (t1 - t0), 1)
        vout = vout_of(vin, (v1 > v0) - (v1 < v0))
        for name, value in (("time", time), ("v(vin)", vin), ("v(vout)", vout), ("v(fb)", vout / 11),
                            ("v(vdd)", 3.3), ("v(vddhv)", RAIL), ("i(vddhv)", -(80e-6 + 1e-6 * vout)),
                            (IREF, -1e-6 * (1 + 0.01 * (vin - 0.4316)))):
            vectors[name].append(value)
    return vectors


def run_module(root, folder=None, signoff_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    args = [] if folder is None else [str(folder)]
    return subprocess.run([sys.executable, "-m", "blocks.hvamp.figures.dc", *args], cwd=root, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(run):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def stepped(gain_at, start=0.0):
    """VOUT per DAC code when the step from each code to the next has gain gain_at(VOUT at the code)."""
    vout = [start]
    for _ in range(DAC_CODES - 1):
        vout.append(vout[-1] + gain_at(vout[-1]) * DAC_STEP)
    return vout


def regions(*spans, base=11.0):
    """gain_at for stepped: the gain of the first (low, high, gain) span holding VOUT, else base."""
    def gain_at(vout):
        return next((gain for low, high, gain in spans if low <= vout < high), base)
    return gain_at


def grid_figures(vout):
    return hvamp_dc.figures(GRID, vout, [80e-6] * DAC_CODES, [-1e-6] * DAC_CODES)


# gain just outside and just inside each edge, between 2 V and 3 V
@pytest.mark.parametrize("gain, low, high, within", [
    (10.888, 10.888, 11.0, False), (10.891, 10.891, 11.0, True),
    (11.112, 11.0, 11.112, False), (11.109, 11.0, 11.109, True)])
def test_gain_edges(gain, low, high, within):
    vout = stepped(regions((2.0, 3.0, gain)))
    result, notes = grid_figures(vout)
    assert result["gain_min"] == pytest.approx(low, abs=1e-9)
    assert result["gain_max"] == pytest.approx(high, abs=1e-9)
    assert (hvamp_dc.GAIN_LOW <= result["gain_min"] and result["gain_max"] <= hvamp_dc.GAIN_HIGH) == within
    if within:
        assert (result["vout_min"], result["vout_max"]) == (vout[0], vout[-1])
    else:
        assert 2.5 < result["vout_min"] < 3.5
    assert notes == []


@pytest.mark.parametrize("first, second", [(10.5, 10.7), (10.7, 10.5)])
def test_deepest_low_region_either_order(first, second):
    result, _ = grid_figures(stepped(regions((2.0, 3.0, first), (6.0, 7.0, second))))
    assert result["gain_min"] == pytest.approx(10.5, abs=1e-9)
    assert result["gain_max"] == pytest.approx(11.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(11.5, 11.3), (11.3, 11.5)])
def test_highest_high_region_either_order(first, second):
    result, _ = grid_figures(stepped(regions((2.0, 3.0, first), (6.0, 7.0, second))))
    assert result["gain_max"] == pytest.approx(11.5, abs=1e-9)
    assert result["gain_min"] == pytest.approx(11.0, abs=1e-9)


def test_output_saturating_below_9v():
    vout = [min(11 * vin, 8.7) for vin in GRID]
    result, _ = grid_figures(vout)
    assert result["vout_max"] == pytest.approx(max(v for v in vout if v < 8.7))
    assert result["vout_max"] < hvamp_dc.VOUT_HIGH
    assert result["gain_min"] < hvamp_dc.GAIN_LOW


# a step of gain 5 in a window of 16 pulls it to 10.625, so the range ends where those steps begin or end
def test_linear_range_ends():
    vout = stepped(regions((0, 0.3, 5), (9.3, 99, 5)))
    result, _ = grid_figures(vout)
    assert result["vout_min"] == min(v for v in vout if v >= 0.3)
    assert result["vout_max"] == min(v for v in vout if v >= 9.3)


def test_linear_range_stops_at_a_failing_stretch():
    vout = stepped(regions((2.0, 2.05, 5), (7.5, 7.55, 5)))
    result, _ = grid_figures(vout)
    assert result["vout_min"] == min(v for v in vout if v >= 2.05)
    assert result["vout_max"] == min(v for v in vout if v >= 7.5)
    assert result["gain_min"] < hvamp_dc.GAIN_LOW


def test_mid_range_window_out_of_range():
    result, notes = grid_figures(stepped(regions((4.0, 5.5, 10.8))))
    assert "vout_min" not in result and "vout_max" not in result
    assert result["gain_min"] == pytest.approx(10.8, abs=1e-9)
    assert any("has gain 10.8" in note for note in notes)


def test_gain_ten_everywhere():
    result, notes = grid_figures([10 * vin + 0.4 for vin in GRID])
    assert result["gain_min"] == pytest.approx(10, abs=1e-9)
    assert result["gain_max"] == pytest.approx(10, abs=1e-9)
    assert "vout_min" not in result and "vout_max" not in result
    assert any("no vout_min" in note for note in notes)


def test_dead_output_gives_no_gain():
    result, notes = grid_figures([0.1] * DAC_CODES)
    assert not {"gain_min", "gain_max", "vout_min", "vout_max"} & set(result)
    assert any("no gain_min" in note for note in notes)
    assert any("spans VOUT = 4.75" in note for note in notes)


def test_known_answers():
    vout = [11 * vin + 3e-3 for vin in GRID]
    iddhv = [80e-6 + 1e-6 * v for v in vout]
    iref = [-1e-6 * (1 + 0.01 * (vin - 0.4316)) for vin in GRID]
    result, notes = hvamp_dc.figures(GRID, vout, iddhv, iref)
    assert result["offset_out_mv"] == pytest.approx(3, abs=0.01)
    assert result["vout_top"] == pytest.approx(11 * 0.830 + 3e-3, abs=1e-9)
    assert result["iddhv_max_ua"] == pytest.approx(80 + 11 * 0.8996 + 3e-3, abs=1e-6)
    assert result["iref_dev_pct"] == pytest.approx(0.01 * (0.8996 - 0.4316) * 100, abs=1e-6)
    assert result["iref_ua"] == pytest.approx(1, abs=1e-9)
    assert (result["vout_min"], result["vout_max"]) == (vout[0], vout[-1])
    assert notes == []


def test_figures_refuse_uneven_lists():
    with pytest.raises(ValueError, match="differ in length"):
        hvamp_dc.figures(GRID, GRID[:-1], GRID, GRID)
    with pytest.raises(ValueError, match="does not rise"):
        hvamp_dc.figures(GRID[::-1], GRID, GRID, GRID)


def test_numbers_keep_ten_digits():
    assert post.number(10.888912345678) == "10.88891235"
    assert post.number(9.999999999999998) == "10.0"
    assert float(post.number(-0.0866058800412)) == pytest.approx(-0.08660588004, abs=1e-14)


def test_bench_run_averages_both_ramps():
    result, notes = hvamp_dc.measure(bench())
    assert result["offset_out_mv"] == pytest.approx(3, abs=0.01)
    assert result["vout_top"] == pytest.approx(11 * 0.830 + 3e-3, abs=1e-9)
    assert result["iddhv_max_ua"] == pytest.approx(80 + 11 * 0.8996 + 3e-3, abs=1e-6)
    assert result["iref_dev_pct"] == pytest.approx(0.468, abs=1e-6)
    assert result["iref_ua"] == pytest.approx(1, abs=1e-9)
    assert result["hyst_mv"] == pytest.approx(0, abs=1e-9)
    assert notes == []


@pytest.mark.parametrize("binary", [True, False])
def test_module_prints_the_figures(tmp_path, root, binary):
    vectors = bench()
    write_raw(tmp_path / "dc.raw", vectors, binary=binary)
    run = run_module(root, tmp_path)
    assert run.returncode == 0, run.stderr
    expected, _ = hvamp_dc.measure(vectors)
    assert list(printed(run)) == list(expected)
    for name, value in printed(run).items():
        assert value == pytest.approx(expected[name], rel=1e-9, abs=1e-12)


def test_module_reads_signoff_dir(tmp_path, root):
    write_raw(tmp_path / "dc.raw", bench())
    run = run_module(root, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert printed(run)["offset_out_mv"] == pytest.approx(3, abs=0.01)


def test_dropped_resistor_still_prints_the_gain(tmp_path, root):
    write_raw(tmp_path / "dc.raw", bench(lambda vin, direction: 10 * vin + 0.4))
    run = run_module(root, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed(run)
    assert figures["gain_min"] == pytest.approx(10, abs=1e-6)
    assert figures["gain_max"] == pytest.approx(10, abs=1e-6)
    assert "vout_min" not in figures and "vout_max" not in figures
    assert "no vout_min" in run.stderr


@pytest.mark.parametrize("node, value", [("v(vout)", 11.8), ("v(fb)", -1234.0)])
def test_node_off_the_rails_fails(tmp_path, root, node, value):
    vectors = bench()
    vectors[node][700] = value
    write_raw(tmp_path / "dc.raw", vectors)
    run = run_module(root, signoff_dir=tmp_path)
    assert run.returncode == 1
    assert f"{node} = {value:g} V at {vectors['time'][700] * 1e3:.4f} ms" in run.stderr
    assert printed(run) == {}


@pytest.mark.parametrize("value, within", [(RAIL + 95e-3, True), (RAIL + 105e-3, False), (-95e-3, True), (-105e-3, False)])
def test_rail_margin(value, within):
    vectors = bench()
    vectors["v(xdut.p1)"] = [value] * len(vectors["time"])
    if within:
        hvamp_dc.measure(vectors)
    else:
        with pytest.raises(RunError, match=r"v\(xdut\.p1\) = "):
            hvamp_dc.measure(vectors)


def test_worst_node_is_named():
    vectors = bench()
    vectors["v(xdut.p1)"] = [RAIL + 0.5] * len(vectors["time"])
    vectors["v(fb)"][100] = -3.0
    assert hvamp_dc.rail_violation(vectors)[:2] == ("v(fb)", -3.0)


# rising ramp h/2 low, falling ramp h/2 high
@pytest.mark.parametrize("hysteresis, valid", [(9.9e-3, True), (10.1e-3, False)])
def test_hysteresis(hysteresis, valid):
    vectors = bench(lambda vin, direction: 11 * vin + 3e-3 - hysteresis / 2 * direction)
    if valid:
        result, _ = hvamp_dc.measure(vectors)
        assert result["hyst_mv"] == pytest.approx(hysteresis * 1e3, abs=1e-6)
        assert result["offset_out_mv"] == pytest.approx(3, abs=0.01)
    else:
        with pytest.raises(RunError, match="10.100 mV between the rising and the falling ramp"):
            hvamp_dc.measure(vectors)


# ringing where the output leaves its floor: both ramps disagree by 30 mV
# below VOUT = 0.5 V, which the hysteresis leaves out; with the edge at 0.56 V
# code 18 (0.518 V) puts both ramps just inside the range and counts
@pytest.mark.parametrize("edge, valid", [(0.5, True), (0.56, False)])
def test_hysteresis_only_inside_the_output_range(edge, valid):
    def vout(vin, direction):
        out = 11 * vin + 3e-3
        return out - 15e-3 * direction if out < edge else out
    vectors = bench(vout)
    if valid:
        result, _ = hvamp_dc.measure(vectors)
        assert result["hyst_mv"] < 1e-6
    else:
        with pytest.raises(RunError, match="30.000 mV between the rising and the falling ramp"):
            hvamp_dc.measure(vectors)


def test_hysteresis_needs_codes_inside_the_output_range():
    with pytest.raises(RunError, match="no DAC code puts both ramps inside"):
        hvamp_dc.measure(bench(lambda vin, direction: 0.45 * vin))


def test_hysteresis_exit_code(tmp_path, root):
    write_raw(tmp_path / "dc.raw", bench(lambda vin, direction: 11 * vin - 0.01 * direction))
    run = run_module(root, tmp_path)
    assert run.returncode == 1
    assert "bistable" in run.stderr


def test_short_ramp_fails(tmp_path, root):
    short = tuple((time, min(vin, 0.895)) for time, vin in PWL)
    with pytest.raises(RunError, match="rising ramp of VIN covers 0.0000 V to 0.8950 V"):
        hvamp_dc.measure(bench(pwl=short))
    write_raw(tmp_path / "dc.raw", bench(pwl=short))
    run = run_module(root, tmp_path)
    assert run.returncode == 1
    assert "not the DAC range" in run.stderr


def test_missing_ramp_fails():
    with pytest.raises(RunError, match="no falling ramp"):
        hvamp_dc.measure(bench(pwl=((0, 0), (1e-3, 0), (19e-3, 0.9))))


def test_monotonic_runs_skip_holds():
    vin = [0.4, 0.2, 0, 0, 0.3, 0.3, 0.9, 0.9, 0.5, 0]
    assert hvamp_dc.monotonic_runs(vin) == [(0, 2, -1), (3, 6, 1), (7, 9, -1)]


def test_ascii_case_reads():
    vectors = read_raw(os.path.join(CASES, "hvamp_dc_values.txt"))
    assert list(vectors) == ["time", "v(vin)", "i(vddhv)"]
    assert list(vectors["v(vin)"]) == [0.4316, 0.429442, 0.427284]
    assert list(vectors["i(vddhv)"]) == [-8.475e-05, -8.451e-05, -8.428e-05]


def test_binary_and_ascii_read_alike(tmp_path):
    vectors = bench()
    binary = read_raw(write_raw(tmp_path / "binary.raw", vectors))
    text = read_raw(write_raw(tmp_path / "ascii.raw", vectors, binary=False))
    assert list(binary) == list(text) == list(vectors)
    for name in vectors:
        assert list(binary[name]) == vectors[name]
        assert list(text[name]) == pytest.approx(vectors[name], rel=1e-15, abs=0)


def test_read_errors_are_value_errors():
    assert issubclass(RawError, ValueError) and issubclass(RunError, ValueError)


def garble(path, case):
    """Writes the raw file of a read-error case."""
    vectors = bench()
    if case == "empty":
        path.write_bytes(b"")
    elif case == "garbled header":
        path.write_bytes(write_raw(path, vectors).read_bytes().replace(b"No. Points: ", b"No. Points: many"))
    elif case == "truncated":
        path.write_bytes(write_raw(path, vectors).read_bytes()[:-100])
    elif case == "longer":
        path.write_bytes(write_raw(path, vectors).read_bytes() + bytes(8 * len(vectors)))
    elif case == "no v(vout)":
        del vectors["v(vout)"]
        write_raw(path, vectors)
    elif case == "nan":
        vectors["v(fb)"][300] = math.nan
        write_raw(path, vectors)
    elif case == "ascii truncated":
        text = write_raw(path, vectors, binary=False).read_text()
        path.write_text(text[:len(text) // 2])
    elif case == "ascii misnumbered":
        path.write_text(write_raw(path, vectors, binary=False).read_text().replace("\n 7\t", "\n 8\t"))


READ_ERRORS = [("empty", "is empty"), ("garbled header", "'No. Points: many.*' is not a whole number"),
               ("truncated", "is truncated"), ("longer", "more than the 1951 points"),
               ("no v(vout)", r"has no vector v\(vout\)"), ("nan", r"v\(fb\) is nan at point 300"),
               ("ascii truncated", "is truncated"), ("ascii misnumbered", "point 7 is numbered '8'")]


@pytest.mark.parametrize("case, says", READ_ERRORS)
def test_read_errors(tmp_path, case, says):
    garble(tmp_path / "dc.raw", case)
    with pytest.raises(RawError, match=says):
        hvamp_dc.load(str(tmp_path))


@pytest.mark.parametrize("case", ["empty", "garbled header", "truncated", "no v(vout)", "nan", "no dc.raw"])
@pytest.mark.parametrize("by_argument", [True, False])
def test_unreadable_input_exits_2(tmp_path, root, case, by_argument):
    if case != "no dc.raw":
        garble(tmp_path / "dc.raw", case)
    run = run_module(root, tmp_path) if by_argument else run_module(root, signoff_dir=tmp_path)
    assert run.returncode == 2, run.stderr
    assert run.stderr.startswith("hvamp_dc: ")
    assert run.stdout == ""


def test_no_folder_exits_2(tmp_path, root):
    run = run_module(root, tmp_path / "none")
    assert run.returncode == 2 and "no run folder" in run.stderr
    run = run_module(root)
    assert run.returncode == 2 and "SIGNOFF_DIR is not set" in run.stderr
