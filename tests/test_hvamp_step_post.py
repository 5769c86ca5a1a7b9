import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from blocks.hvamp.figures import step as hvamp_step
from harlo.figures.post import RunError

from tools import write_raw

US = 1e-6
VDDHV = 10.0
LOW, MID, HIGH = 0.5 / 11, 4.75 / 11, 9.0 / 11
CODE = 2.6e-3
BAND = 28.6e-3
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = ["rise_small_low_us", "rise_small_mid_us", "rise_small_high_us", "rise_small_us",
           "overshoot_low_pct", "overshoot_mid_pct", "overshoot_high_pct", "overshoot_pct",
           "slew_up_v_per_us", "slew_down_v_per_us", "slew_v_per_us",
           "settle_up_us", "settle_down_us", "settle_us", "overshoot_up_pct", "overshoot_down_pct"]
NODES = {"v(xdut.x)": 0.8, "v(xdut.n16)": 0.35, "v(xdut.n2)": 0.5, "v(xdut.m1)": 0.2, "v(xdut.m2)": 3.0,
         "v(xdut.p1)": 8.9, "v(xdut.vmid)": 5.0}


def operating_point(vout=0.5, changes=None):
    vectors = {"v(vddhv)": VDDHV, "v(vdd)": 3.3, "v(ibias)": 0.62, "v(vin)": LOW, "v(vout)": vout,
               "v(target)": 0.5, "v(fb)": vout / 11, "v(inn)": vout / 11, "v(xdut.n16)": 0.35,
               "v(xdut.pg1)": 8.9, "i(vddhv)": -1.2e-5}
    vectors.update(changes or {})
    return {name: [value] for name, value in vectors.items()}


def figures(text):
    """{name: value} of the figure lines; any other line on stdout is an error."""
    result = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"stdout line {line!r} is not a figure"
        result[match[1]] = float(match[2])
    return result


# step responses

def first_order(tau):
    return lambda t: np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / tau), 0.0)


def second_order(frequency, zeta):
    wn = 2 * math.pi * frequency
    wd = wn * math.sqrt(1 - zeta * zeta)
    phase = math.acos(zeta)
    return lambda t: np.where(t > 0, 1 - np.exp(-zeta * wn * np.maximum(t, 0))
                              * np.sin(wd * np.maximum(t, 0) + phase) / math.sqrt(1 - zeta * zeta), 0.0)


def scaled(response, gain):
    return lambda t: gain * response(t)


def ringing(response, amplitude, frequency):
    """response with a sustained oscillation of amplitude, relative to the step, added after the edge."""
    return lambda t: response(t) + np.where(t > 0, amplitude * np.sin(2 * math.pi * frequency * t), 0.0)


def peak(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


# the bench's edges as (time, VIN after the edge, step name), each taking 10 ns
SCHEDULE = [(20 * US, HIGH, "up"), (120 * US, LOW, "down"), (220 * US, LOW + CODE, "low"), (270 * US, MID, "move"),
            (370 * US, MID + CODE, "mid"), (420 * US, HIGH, "move"), (520 * US, HIGH + CODE, "high")]
END = 570 * US
DEFAULT = {"up": first_order(3 * US), "down": first_order(3 * US), "low": first_order(1 * US),
           "mid": first_order(1 * US), "high": first_order(1 * US), "move": first_order(1 * US)}


def grid(corners):
    """Time points in uneven steps of at most 100 ns, every corner and points just after it included."""
    steps = np.resize([100e-9, 47e-9, 100e-9, 81e-9, 100e-9, 23e-9], int(END / 50e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    extra = [t + offset for t in corners for offset in (0.0, 2e-12, 4e-9, 10e-9)]
    time = np.unique(np.concatenate((time[time < END], [END], extra)))
    return time[time <= END]


def tran_vectors(schedule=SCHEDULE, responses=None):
    """The vectors of step.raw: VIN follows schedule from LOW, VOUT is 11 VIN filtered by each edge's response."""
    responses = {**DEFAULT, **(responses or {})}
    corners, levels = [0.0], [LOW]
    for start, level, _ in schedule:
        corners += [start, start + 10e-9]
        levels += [levels[-1], level]
    corners.append(END)
    levels.append(levels[-1])
    time = grid(corners)
    vin = np.interp(time, corners, levels)

    vout = np.full(len(time), 11 * LOW)
    before = LOW
    for start, level, name in schedule:
        vout += 11 * (level - before) * responses[name](time - start)
        before = level
    vectors = {"time": time, "v(vin)": vin, "v(vout)": vout, "v(fb)": vout / 11, "v(vddhv)": np.full(len(time), VDDHV)}
    vectors.update({name: np.full(len(time), value) for name, value in NODES.items()})
    return vectors


def step_folder(folder, tran=None, op=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "step_op.raw", op or operating_point())
    write_raw(folder / "step.raw", tran_vectors() if tran is None else tran)
    return folder


def run_step(capsys, argv):
    code = hvamp_step.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def run_of(tmp_path, capsys, tran=None, op=None):
    return run_step(capsys, [str(step_folder(tmp_path / "run", tran, op))])


def invalid(tmp_path, capsys, tran=None, op=None):
    """stderr of a run that must not be valid."""
    code, out, err = run_of(tmp_path, capsys, tran, op)
    assert code == 1, err
    assert out == ""
    assert err.startswith("hvamp_step: run not valid: ")
    return err


# valid runs

def test_every_figure_is_printed(tmp_path, capsys):
    code, out, err = run_of(tmp_path, capsys)
    assert code == 0, err
    result = figures(out)
    assert list(result) == FIGURES
    for name in ("low", "mid", "high"):
        assert result[f"rise_small_{name}_us"] == pytest.approx(math.log(9), rel=0.01)
        assert result[f"overshoot_{name}_pct"] == pytest.approx(0, abs=1e-6)
    assert result["slew_v_per_us"] == pytest.approx(0.6 * 8.5 / (3 * math.log(4)), rel=0.01)
    assert result["settle_us"] == pytest.approx(3 * math.log(8.5 / BAND), rel=0.01)


def test_measure_returns_the_figures():
    vectors = tran_vectors()
    result = hvamp_step.measure(operating_point(), {name: list(values) for name, values in vectors.items()})
    assert list(result) == FIGURES
    assert result["settle_up_us"] == pytest.approx(3 * math.log(8.5 / BAND), rel=0.01)


def test_signoff_dir_gives_the_folder(root, tmp_path):
    folder = step_folder(tmp_path / "run")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "blocks.hvamp.figures.step"], cwd=root,
                         env={**environment, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert list(figures(run.stdout)) == FIGURES


# the worst level, the largest value first and last

@pytest.mark.parametrize("taus", [(1.3, 1.0, 1.1), (1.1, 1.0, 1.3)], ids=["slowest low", "slowest high"])
def test_slowest_rise_is_taken(tmp_path, capsys, taus):
    responses = {name: first_order(tau * US) for name, tau in zip(("low", "mid", "high"), taus)}
    code, out, err = run_of(tmp_path, capsys, tran_vectors(responses=responses))
    assert code == 0, err
    result = figures(out)
    for name, tau in zip(("low", "mid", "high"), taus):
        assert result[f"rise_small_{name}_us"] == pytest.approx(tau * math.log(9), rel=0.01)
    assert result["rise_small_us"] == result[f"rise_small_{'low' if taus[0] > taus[2] else 'high'}_us"]
    assert result["rise_small_us"] == pytest.approx(1.3 * math.log(9), rel=0.01)


@pytest.mark.parametrize("zetas", [(0.4, 0.6, 0.5), (0.5, 0.6, 0.4)], ids=["largest low", "largest high"])
def test_largest_overshoot_is_taken(tmp_path, capsys, zetas):
    responses = {name: second_order(150e3, zeta) for name, zeta in zip(("low", "mid", "high"), zetas)}
    code, out, err = run_of(tmp_path, capsys, tran_vectors(responses=responses))
    assert code == 0, err
    result = figures(out)
    for name, zeta in zip(("low", "mid", "high"), zetas):
        assert result[f"overshoot_{name}_pct"] == pytest.approx(peak(zeta), abs=0.2)
    assert result["overshoot_pct"] == max(result[f"overshoot_{name}_pct"] for name in ("low", "high"))
    assert result["overshoot_pct"] == pytest.approx(peak(0.4), abs=0.2)


@pytest.mark.parametrize("taus", [(3, 4), (4, 3)], ids=["up slower", "down slower"])
def test_slowest_large_step_is_taken(tmp_path, capsys, taus):
    responses = {"up": first_order(taus[0] * US), "down": first_order(taus[1] * US)}
    code, out, err = run_of(tmp_path, capsys, tran_vectors(responses=responses))
    assert code == 0, err
    result = figures(out)
    for name, tau in zip(("up", "down"), taus):
        assert result[f"slew_{name}_v_per_us"] == pytest.approx(0.6 * 8.5 / (tau * math.log(4)), rel=0.01)
        assert result[f"settle_{name}_us"] == pytest.approx(tau * math.log(8.5 / BAND), rel=0.01)
        assert result[f"overshoot_{name}_pct"] == pytest.approx(0, abs=1e-6)
    slower = "up" if taus[0] > taus[1] else "down"
    assert result["slew_v_per_us"] == result[f"slew_{slower}_v_per_us"]
    assert result["settle_us"] == result[f"settle_{slower}_us"]
    assert result["settle_us"] == pytest.approx(4 * math.log(8.5 / BAND), rel=0.01)


def test_large_step_overshoot(tmp_path, capsys):
    responses = {"up": second_order(60e3, 0.6), "down": second_order(60e3, 0.8)}
    code, out, err = run_of(tmp_path, capsys, tran_vectors(responses=responses))
    assert code == 0, err
    result = figures(out)
    assert result["overshoot_up_pct"] == pytest.approx(peak(0.6), abs=0.2)
    assert result["overshoot_down_pct"] == pytest.approx(peak(0.8), abs=0.2)


# steps that never settle

@pytest.mark.parametrize("name, response, message", [
    ("up", first_order(40 * US), "the large step from VOUT = 0.5 V to 9 V (20 us): the waveform still moves"),
    ("down", ringing(first_order(3 * US), 0.01, 200e3),
     "the large step from VOUT = 9 V to 0.5 V (120 us): the waveform still moves"),
    ("mid", second_order(400e3, 0.002), "the one-code step at VOUT = 4.75 V (370 us): the waveform is"),
    ("low", first_order(15 * US), "the one-code step at VOUT = 0.5 V (220 us): the waveform is"),
], ids=["slow large step", "ringing large step", "ringing one-code step", "slow one-code step"])
def test_step_that_never_settles_is_not_valid(tmp_path, capsys, name, response, message):
    assert message in invalid(tmp_path, capsys, tran_vectors(responses={name: response}))


# VOUT must follow 11 times the VIN step within 20%
@pytest.mark.parametrize("gain, passes", [(0.81, True), (0.79, False), (1.19, True), (1.21, False)])
def test_output_step_limit(tmp_path, capsys, gain, passes):
    tran = tran_vectors(responses={"high": scaled(first_order(1 * US), gain)})
    if passes:
        code, out, err = run_of(tmp_path, capsys, tran)
        assert code == 0, err
        assert figures(out)["rise_small_high_us"] == pytest.approx(math.log(9), rel=0.01)
    else:
        assert "the one-code step at VOUT = 9 V (520 us): VOUT moves by" in invalid(tmp_path, capsys, tran)


def test_dead_output_is_not_valid(tmp_path, capsys):
    still = scaled(first_order(3 * US), 0.0)
    err = invalid(tmp_path, capsys, tran_vectors(responses={"up": still, "down": still}))
    assert "the large step from VOUT = 0.5 V to 9 V (20 us): VOUT moves by 0 mV" in err


# edges

def schedule_with(name, level):
    return [(start, level if step == name else after, step) for start, after, step in SCHEDULE]


def test_missing_one_code_step_is_not_valid(tmp_path, capsys):
    schedule = [entry for entry in SCHEDULE if entry[2] != "high"]
    err = invalid(tmp_path, capsys, tran_vectors(schedule))
    assert "VIN holds 0 one-code steps at VOUT = 9 V" in err


def test_second_large_step_is_not_valid(tmp_path, capsys):
    schedule = SCHEDULE[:2] + [(170 * US, HIGH, "up"), (190 * US, LOW, "down")] + SCHEDULE[2:]
    assert "VIN holds 2 large steps from VOUT = 0.5 V to 9 V" in invalid(tmp_path, capsys, tran_vectors(schedule))


def test_move_is_not_measured(tmp_path, capsys):
    schedule = SCHEDULE[:3] + [(250 * US, 2.0 / 11, "move")] + SCHEDULE[3:]
    code, out, err = run_of(tmp_path, capsys, tran_vectors(schedule))
    assert code == 0, err
    assert list(figures(out)) == FIGURES


# a one-code step changes VIN by 2.6 mV within 20%
@pytest.mark.parametrize("size, passes", [(0.81, True), (0.79, False), (1.19, True), (1.21, False)])
def test_one_code_size_limit(tmp_path, capsys, size, passes):
    tran = tran_vectors(schedule_with("mid", MID + size * CODE))
    if passes:
        code, out, err = run_of(tmp_path, capsys, tran)
        assert code == 0, err
        assert figures(out)["rise_small_mid_us"] == pytest.approx(math.log(9), rel=0.01)
    else:
        assert "VIN holds 0 one-code steps at VOUT = 4.75 V" in invalid(tmp_path, capsys, tran)


def test_falling_one_code_step(tmp_path, capsys):
    tran = tran_vectors(schedule_with("mid", MID - CODE))
    code, out, err = run_of(tmp_path, capsys, tran)
    assert code == 0, err
    assert figures(out)["rise_small_mid_us"] == pytest.approx(math.log(9), rel=0.01)


# the level of a one-code step lies within 200 mV of 0.5, 4.75 or 9.0 V at VOUT
@pytest.mark.parametrize("offset, passes", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_one_code_level_limit(tmp_path, capsys, offset, passes):
    shifted = (270 * US, 370 * US)
    schedule = [(start, after + offset / 11 if start in shifted else after, step) for start, after, step in SCHEDULE]
    tran = tran_vectors(schedule)
    if passes:
        code, out, err = run_of(tmp_path, capsys, tran)
        assert code == 0, err
        assert list(figures(out)) == FIGURES
    else:
        err = invalid(tmp_path, capsys, tran)
        assert "the one-code step at 370 us starts from VOUT = " in err
        assert "more than 200 mV from each of 0.5, 4.75, 9 V" in err


def test_input_still_moving_at_the_end_is_not_valid(tmp_path, capsys):
    tran = tran_vectors()
    tran["v(vin)"] = tran["v(vin)"] + np.where(tran["time"] > 560 * US, (tran["time"] - 560 * US) * 1e3, 0.0)
    assert "v(vin): the input is still changing at the end of the run" in invalid(tmp_path, capsys, tran)


# rails: every node within -0.5 V and VDDHV + 0.5 V at every time point

@pytest.mark.parametrize("node, value, passes", [
    ("v(xdut.m1)", -0.49, True), ("v(xdut.m1)", -0.51, False),
    ("v(fb)", -0.49, True), ("v(fb)", -0.51, False),
    ("v(xdut.p1)", VDDHV + 0.49, True), ("v(xdut.p1)", VDDHV + 0.51, False),
])
def test_rail_limits(tmp_path, capsys, node, value, passes):
    tran = tran_vectors()
    point = int(np.searchsorted(tran["time"], 130 * US))
    tran[node] = np.array(tran[node], dtype=float)
    tran[node][point] = value
    if passes:
        code, out, err = run_of(tmp_path, capsys, tran)
        assert code == 0, err
        assert list(figures(out)) == FIGURES
    else:
        err = invalid(tmp_path, capsys, tran)
        assert f"{node} = {value:g} V at {tran['time'][point] * 1e6:.6g} us" in err


def test_rail_follows_vddhv(tmp_path, capsys):
    tran = tran_vectors()
    tran["v(vddhv)"] = np.where(tran["time"] > 300 * US, 9.0, VDDHV)
    tran["v(xdut.p1)"] = np.where(tran["time"] > 400 * US, 9.6, 8.9)
    assert "v(xdut.p1) = 9.6 V at" in invalid(tmp_path, capsys, tran)


# operating point before the step

@pytest.mark.parametrize("vout, passes", [(0.59, True), (0.61, False), (0.41, True), (0.39, False)])
def test_operating_point_off_target(tmp_path, capsys, vout, passes):
    op = operating_point(vout)
    if passes:
        code, out, err = run_of(tmp_path, capsys, op=op)
        assert code == 0, err
    else:
        assert "the operating point before the step: VOUT" in invalid(tmp_path, capsys, op=op)


def test_measure_raises_run_error_on_a_missing_vector():
    vectors = tran_vectors()
    del vectors["v(xdut.vmid)"]
    with pytest.raises(RunError, match=r"no vector v\(xdut.vmid\)"):
        hvamp_step.measure(operating_point(), vectors)


def test_measure_raises_run_error_on_a_garbled_vector():
    vectors = tran_vectors()
    vectors["v(xdut.n2)"] = vectors["v(xdut.n2)"][:-1]
    with pytest.raises(RunError, match=r"v\(xdut.n2\) has"):
        hvamp_step.measure(operating_point(), vectors)


# files that cannot be read

def spoil(folder, case):
    if case == "no step.raw":
        os.remove(folder / "step.raw")
    elif case == "empty step.raw":
        (folder / "step.raw").write_bytes(b"")
    elif case == "garbled step.raw":
        (folder / "step.raw").write_bytes(b"Title: * hvamp step bench\nthis is not a header line\nBinary:\n\x00\x01")
    elif case == "truncated step.raw":
        (folder / "step.raw").write_bytes((folder / "step.raw").read_bytes()[:-8])
    elif case == "step.raw without v(xdut.m1)":
        vectors = tran_vectors()
        del vectors["v(xdut.m1)"]
        write_raw(folder / "step.raw", vectors)
    elif case == "no step_op.raw":
        os.remove(folder / "step_op.raw")
    elif case == "no folder":
        for name in ("step.raw", "step_op.raw"):
            os.remove(folder / name)
        os.rmdir(folder)


@pytest.mark.parametrize("case", ["no step.raw", "empty step.raw", "garbled step.raw", "truncated step.raw",
                                  "step.raw without v(xdut.m1)", "no step_op.raw", "no folder"])
def test_unreadable_run(tmp_path, capsys, case):
    folder = step_folder(tmp_path / "run")
    spoil(folder, case)
    code, out, err = run_step(capsys, [str(folder)])
    assert code == 2
    assert out == ""
    assert err.startswith("hvamp_step: ")


def test_usage(tmp_path, capsys, monkeypatch):
    folder = str(step_folder(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_step(capsys, [])[0] == 2
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert run_step(capsys, [])[0] == 2
    code, out, err = run_step(capsys, [folder, folder])
    assert code == 2 and out == "" and "usage" in err
