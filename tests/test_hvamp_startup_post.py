import math
import os
import re
import subprocess
import sys

import pytest

from blocks.hvamp.figures import startup as hvamp_startup
from harlo.figures.post import RunError

from tools import write_raw

VDDHV = 10.0
VDD = 3.3
SETTLED = 4.7499
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = ("vout_op_v", "ramp_end_us", "collapse_us", "settle_err_mv", "vout_ramp_max_v",
           "vout_collapse_max_v", "vout_collapse_min_v", "collapse_excursion_v")
NODES = ("v(vin)", "v(fb)", "v(xdut.x)", "v(xdut.n16)", "v(xdut.n2)", "v(xdut.m1)", "v(xdut.m2)", "v(xdut.p1)",
         "v(xdut.vmid)", "v(xdut.pg1)", "v(xdut.pg2)", "v(xdut.vcasc)")
US = 1e-6


def operating_point(vout=SETTLED):
    """The one-point vectors of startup_op.raw."""
    vectors = {"v(vddhv)": VDDHV, "v(vdd)": VDD, "v(ibias)": 0.62, "v(vin)": 4.75 / 11, "v(vout)": vout,
               "v(target)": 4.75, "v(fb)": vout / 11, "v(xdut.n16)": 0.35, "v(xdut.pg1)": 8.9, "i(vddhv)": -1.2e-5}
    return {name: [value] for name, value in vectors.items()}


def pwl(pairs):
    """A piecewise-linear waveform of (time, value) pairs, held before the first and after the last."""
    def wave(t):
        if t <= pairs[0][0]:
            return pairs[0][1]
        for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
            if t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return pairs[-1][1]
    return wave


TAU = 200 * US


def approach(start):
    """VOUT rising from 0 V at start towards SETTLED with time constant TAU."""
    return lambda t: 0.0 if t < start else SETTLED * (1 - math.exp(-(t - start) / TAU))


def transient(ramp=(20 * US, 120 * US), collapse=1200 * US, fall=10 * US, end=1500 * US, vout=None,
              bump=0.3, changes=None):
    """The vectors of startup.raw on a 1 us grid with every breakpoint added.

    VOUT follows vout until the collapse, then rises by bump over 30 us and
    falls to 0.1 V at 100 us after the collapse. changes maps (node, time)
    to a value placed at that time.
    """
    vout = vout or approach(ramp[1])
    extra = [t for t in (ramp[0], ramp[1], collapse, collapse + fall, collapse + 30 * US, collapse + 100 * US)
             if t < end] + [t for _, t in changes or {}]
    grid = sorted(set([k * US for k in range(int(end / US) + 1) if k * US < end] + extra + [end]))
    vdd = pwl([(0.0, 0.0), (10 * US, VDD), (collapse, VDD), (collapse + fall, 0.0)])
    vddhv = pwl([(0.0, 0.0), (ramp[0], 0.0), (ramp[1], VDDHV)])
    top = vout(collapse)
    tail = pwl([(collapse, top), (collapse + 30 * US, top + bump), (collapse + 100 * US, 0.1)])
    vectors = {"time": grid, "v(vdd)": [vdd(t) for t in grid], "v(vddhv)": [vddhv(t) for t in grid],
               "v(vout)": [vout(t) if t <= collapse else tail(t) for t in grid]}
    for node in NODES:
        vectors[node] = [0.5 * vdd(t) for t in grid]
    for (node, moment), value in (changes or {}).items():
        vectors[node][grid.index(moment)] = value
    return vectors


def startup_folder(folder, op=None, **schedule):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "startup_op.raw", op or operating_point())
    write_raw(folder / "startup.raw", transient(**schedule))
    return folder


def figures(text):
    """{name: value} of the figure lines; any other line on stdout is an error."""
    result = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"stdout line {line!r} is not a figure"
        result[match[1]] = float(match[2])
    return result


def run_startup(capsys, argv):
    code = hvamp_startup.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def without_signoff_dir():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return environment


# VDDHV reaches 99.9% of its top a tenth of a percent of the ramp before its end
def ramp_end(ramp):
    return ramp[1] - 0.001 * (ramp[1] - ramp[0])


def test_every_figure_is_printed(tmp_path, capsys):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path))])
    assert code == 0, err
    result = figures(out)
    assert list(result) == list(FIGURES)
    assert result["vout_op_v"] == SETTLED
    assert result["ramp_end_us"] == pytest.approx(119.9, abs=1e-6)
    assert result["collapse_us"] == pytest.approx(1200.1, abs=1e-6)


# the read-out lies 1 ms after the ramp's end as the waveform shows it, for
# two ramps whose ends differ
@pytest.mark.parametrize("ramp", [(20 * US, 120 * US), (30 * US, 90 * US)], ids=["100 us", "60 us"])
def test_settle_error_of_an_exponential_approach(tmp_path, capsys, ramp):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path, ramp=ramp))])
    assert code == 0, err
    result = figures(out)
    readout = ramp_end(ramp) + 1e-3
    error = SETTLED * math.exp(-(readout - ramp[1]) / TAU)
    assert result["ramp_end_us"] == pytest.approx(ramp_end(ramp) / US, abs=1e-6)
    assert result["settle_err_mv"] == pytest.approx(error * 1e3, abs=1e-3)
    assert result["vout_ramp_max_v"] == pytest.approx(SETTLED - error, abs=1e-6)


# the read-out at 1119.9 us interpolates between the samples at 1119 us and 1120 us
@pytest.mark.parametrize("moment, counted", [(1119 * US, True), (1121 * US, False)])
def test_ramp_max_stops_at_the_readout(tmp_path, capsys, moment, counted):
    changes = {("v(vout)", moment): 5.2}
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path, changes=changes))])
    assert code == 0, err
    result = figures(out)
    if counted:
        assert result["vout_ramp_max_v"] == 5.2
    else:
        assert result["vout_ramp_max_v"] < SETTLED


def test_collapse_figures(tmp_path, capsys):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path))])
    assert code == 0, err
    result = figures(out)
    top = approach(120 * US)(1200 * US)
    pre = top + 0.3 * 0.1 / 30
    assert result["vout_collapse_max_v"] == pytest.approx(top + 0.3, abs=1e-9)
    assert result["vout_collapse_min_v"] == pytest.approx(0.1, abs=1e-9)
    assert result["collapse_excursion_v"] == pytest.approx(pre - 0.1, abs=1e-9)


# without a rise after the collapse the fall to 0.1 V is the greatest
# excursion, and a rise of 5 V outweighs it
@pytest.mark.parametrize("bump", [0.0, 5.0], ids=["falling", "rising"])
def test_collapse_excursion_either_way(tmp_path, capsys, bump):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path, bump=bump))])
    assert code == 0, err
    result = figures(out)
    top = approach(120 * US)(1200 * US)
    pre = top + bump * 0.1 / 30
    fall, rise = pre - 0.1, top + bump - pre
    assert (rise > fall) == (bump > 0)
    assert result["vout_collapse_max_v"] == pytest.approx(top + bump, abs=1e-9)
    assert result["vout_collapse_min_v"] == pytest.approx(0.1, abs=1e-9)
    assert result["collapse_excursion_v"] == pytest.approx(max(fall, rise), abs=1e-9)


# the read-out at 1119.9 us against the end of the run
@pytest.mark.parametrize("end, collapse, passes", [
    (1120.0 * US, 1119.95 * US, True), (1119.8 * US, 1119.0 * US, False),
], ids=["run ends after", "run ends before"])
def test_readout_against_the_end_of_the_run(tmp_path, capsys, end, collapse, passes):
    folder = startup_folder(tmp_path, end=end, collapse=collapse, fall=1 * US)
    code, out, err = run_startup(capsys, [str(folder)])
    if passes:
        assert code == 0, err
        assert figures(out)["collapse_us"] == pytest.approx(1119.96, abs=1e-6)
    else:
        assert code == 1
        assert out == ""
        assert "after the end of the run" in err


# VDD falls from collapse over 10 us, so it is 1% down 0.1 us later
@pytest.mark.parametrize("collapse, passes", [(1119.9 * US, True), (1119.7 * US, False)])
def test_readout_against_the_collapse(tmp_path, capsys, collapse, passes):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path, collapse=collapse))])
    if passes:
        assert code == 0, err
        assert figures(out)["collapse_us"] == pytest.approx(1120.0, abs=1e-6)
    else:
        assert code == 1
        assert out == ""
        assert "lies after the collapse starts" in err


def test_run_without_a_collapse_is_not_valid(tmp_path, capsys):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path, collapse=1600 * US))])
    assert code == 1
    assert out == ""
    assert "no collapse" in err


@pytest.mark.parametrize("node, moment, value, passes", [
    ("v(xdut.pg1)", 600 * US, VDDHV + 0.49, True), ("v(xdut.pg1)", 600 * US, VDDHV + 0.51, False),
    ("v(xdut.x)", 600 * US, -0.49, True), ("v(xdut.x)", 600 * US, -0.51, False),
    ("v(vout)", 1300 * US, -0.49, True), ("v(vout)", 1300 * US, -0.51, False),
    ("v(xdut.n16)", 15 * US, VDD + 0.49, True), ("v(xdut.n16)", 15 * US, VDD + 0.51, False),
    ("v(xdut.vcasc)", 25 * US, VDD + 0.49, True), ("v(xdut.vcasc)", 70 * US, 5.0 + 0.51, False),
])
def test_rails(tmp_path, capsys, node, moment, value, passes):
    folder = startup_folder(tmp_path, changes={(node, moment): value})
    code, out, err = run_startup(capsys, [str(folder)])
    if passes:
        assert code == 0, err
        assert "settle_err_mv" in figures(out)
    else:
        assert code == 1
        assert out == ""
        assert f"{node} = {value:.6g} V at {moment * 1e6:.6g} us" in err


def test_settled_vout_off_target_is_not_valid(tmp_path, capsys):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path, op=operating_point(4.75 + 0.11)))])
    assert code == 1
    assert out == ""
    assert "the settled operating point: VOUT" in err


def test_settled_vout_inside_its_tolerance(tmp_path, capsys):
    code, out, err = run_startup(capsys, [str(startup_folder(tmp_path, op=operating_point(4.75 - 0.09)))])
    assert code == 0, err
    assert figures(out)["vout_op_v"] == 4.66


@pytest.mark.parametrize("case", ["repeated", "falling", "single"])
def test_time_that_does_not_rise_is_not_valid(case):
    tran = transient()
    if case == "single":
        tran = {name: trace[:1] for name, trace in tran.items()}
    else:
        tran["time"][500] = tran["time"][499] if case == "repeated" else tran["time"][498]
    with pytest.raises(RunError, match="time"):
        hvamp_startup.measure(operating_point(), tran)


def test_short_trace_is_not_valid():
    tran = transient()
    tran["v(xdut.m1)"] = tran["v(xdut.m1)"][:-1]
    with pytest.raises(RunError, match="v\\(xdut.m1\\)"):
        hvamp_startup.measure(operating_point(), tran)


def test_vddhv_that_never_rises_is_not_valid():
    tran = transient()
    tran["v(vddhv)"] = tran["v(vout)"] = [0.0] * len(tran["time"])
    with pytest.raises(RunError, match="VDDHV never rises"):
        hvamp_startup.measure(operating_point(), tran)


def test_vdd_down_at_the_ramp_end_is_not_valid():
    tran = transient()
    tran["v(vdd)"] = [0.0] * len(tran["time"])
    tran.update({node: [0.0] * len(tran["time"]) for node in NODES})
    with pytest.raises(RunError, match="VDD is 0 V at the ramp's end"):
        hvamp_startup.measure(operating_point(), tran)


def test_through_signoff_dir(root, tmp_path):
    folder = startup_folder(tmp_path / "run")
    run = subprocess.run([sys.executable, "-m", "blocks.hvamp.figures.startup"], cwd=root,
                         env={**without_signoff_dir(), "SIGNOFF_DIR": str(folder)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert list(figures(run.stdout)) == list(FIGURES)


def spoil(folder, case):
    if case == "no folder":
        for name in os.listdir(folder):
            os.remove(folder / name)
        os.rmdir(folder)
    elif case.startswith("no "):
        os.remove(folder / case[3:])
    elif case == "empty startup.raw":
        (folder / "startup.raw").write_bytes(b"")
    elif case == "garbled startup.raw":
        content = (folder / "startup.raw").read_bytes()
        (folder / "startup.raw").write_bytes(content.replace(b"Flags: real", b"Flags: rael"))
    elif case == "truncated startup.raw":
        (folder / "startup.raw").write_bytes((folder / "startup.raw").read_bytes()[:-8])
    elif case == "garbled startup_op.raw":
        content = (folder / "startup_op.raw").read_bytes()
        (folder / "startup_op.raw").write_bytes(content.replace(b"Binary:", b"Binery:"))
    elif case == "complex startup.raw":
        write_raw(folder / "startup.raw", transient(), "complex")
    elif case == "startup.raw without v(vout)":
        tran = transient()
        del tran["v(vout)"]
        write_raw(folder / "startup.raw", tran)


@pytest.mark.parametrize("case", ["no startup_op.raw", "no startup.raw", "empty startup.raw", "garbled startup.raw",
                                  "truncated startup.raw", "garbled startup_op.raw", "complex startup.raw",
                                  "startup.raw without v(vout)", "no folder"])
def test_unreadable_run(tmp_path, capsys, case):
    folder = startup_folder(tmp_path / "run")
    spoil(folder, case)
    code, out, err = run_startup(capsys, [str(folder)])
    assert code == 2
    assert out == ""
    assert err.startswith("hvamp_startup: ")
    if case != "no folder":
        assert re.search(r"startup(_op)?\.raw", case)[0] in err


def test_usage(tmp_path, capsys, monkeypatch):
    folder = str(startup_folder(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_startup(capsys, [])[0] == 2
    code, out, err = run_startup(capsys, [folder, folder])
    assert code == 2 and out == "" and "usage" in err
