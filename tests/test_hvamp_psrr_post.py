import math
import os
import re
import subprocess
import sys

import pytest

from blocks.hvamp.figures import psrr as hvamp_psrr
from blocks.hvamp.figures.ac import LEVELS
from harlo.figures.post import RunError

from tools import write_raw

VDDHV = 10.0
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
STEMS = ("hv_1k", "hv_2meg", "vdd_1k")
RIPPLE = 0.3 + 0.4j


def decades(low, high, per_decade):
    """Frequencies from 10**low to 10**high Hz, per_decade points a decade."""
    return [10 ** (low + k / per_decade) for k in range(round((high - low) * per_decade) + 1)]


def operating_point(vout, changes=None):
    """The one-point vectors of an op file at a VOUT level, some nodes set by changes."""
    vectors = {"v(vddhv)": VDDHV, "v(vdd)": 3.3, "v(ibias)": 0.62, "v(vin)": vout / 11,
               "v(vout)": vout, "v(target)": vout, "v(fb)": vout / 11, "v(inn)": vout / 11,
               "v(xdut.n16)": 0.35, "v(xdut.pg1)": 8.9, "i(vddhv)": -1.2e-5}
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


# responses are v(vout) over the ripple source, rejections in dB

def flat(rejection):
    return lambda f: 10 ** (-rejection / 20)


def zero(rejection, corner):
    """A rejection that falls from rejection at low frequency, first order above corner."""
    return lambda f: 10 ** (-rejection / 20) * (1 + 1j * f / corner)


def zero_reference(rejection, corner, f):
    return rejection - 10 * math.log10(1 + (f / corner) ** 2)


# 1 kHz and 2 MHz fall between the points of this sweep
SWEEP = decades(1.013, 8.013, 20)
HV = zero(80.0, 20e3)
VDD = flat(75.0)


def sweep(response, source, freq=SWEEP, ripple=RIPPLE):
    """The vectors of an ac file with ripple on source and v(vout) = response * ripple."""
    ripples = ripple if isinstance(ripple, list) else [ripple] * len(freq)
    return {"frequency": freq, "v(vout)": [response(f) * value for f, value in zip(freq, ripples)],
            source: ripples}


def psrr_folder(folder, hv=(HV, HV, HV), vdd=(VDD, VDD, VDD), ops=None, hv_sweeps=None):
    """The op, hv and vdd files of each level, responses and op vectors given in level order."""
    folder.mkdir(parents=True, exist_ok=True)
    for k, (name, level) in enumerate(LEVELS):
        write_raw(folder / f"psrr_op_{name}.raw", ops[k] if ops else operating_point(level))
        hv_vectors = hv_sweeps[k] if hv_sweeps and hv_sweeps[k] else sweep(hv[k], "v(vddhv)")
        write_raw(folder / f"psrr_hv_{name}.raw", hv_vectors, "complex")
        write_raw(folder / f"psrr_vdd_{name}.raw", sweep(vdd[k], "v(vdd)"), "complex")
    return folder


def run_psrr(capsys, argv):
    code = hvamp_psrr.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def without_signoff_dir():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return environment


def test_every_figure_is_printed(tmp_path, capsys):
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path))])
    assert code == 0, err
    result = figures(out)
    names = [f"{stem}_{name}_db" for name, _ in LEVELS for stem in STEMS] + [f"{stem}_db" for stem in STEMS]
    assert list(result) == names
    assert result["hv_1k_db"] == pytest.approx(zero_reference(80.0, 20e3, 1e3), abs=0.05)
    assert result["hv_2meg_db"] == pytest.approx(zero_reference(80.0, 20e3, 2e6), abs=0.05)
    assert result["vdd_1k_db"] == pytest.approx(75.0, abs=1e-9)


def test_first_order_response_at_1k(tmp_path, capsys):
    hv = zero(70.0, 1e3)
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, hv=(hv, hv, hv)))])
    assert code == 0, err
    assert figures(out)["hv_1k_mid_db"] == pytest.approx(70.0 - 10 * math.log10(2), abs=0.05)


def test_rejection_is_positive_when_vout_moves_less():
    sweep_vectors = sweep(flat(40.0), "v(vddhv)")
    assert hvamp_psrr.rejection_db(sweep_vectors, "v(vddhv)", 1e3, "test") == pytest.approx(40.0, abs=1e-9)
    sweep_vectors = sweep(flat(-6.0), "v(vddhv)")
    assert hvamp_psrr.rejection_db(sweep_vectors, "v(vddhv)", 1e3, "test") == pytest.approx(-6.0, abs=1e-9)


def test_interpolation_is_linear_in_log_frequency():
    freq = [100.0, 1e4]
    vectors = {"frequency": freq, "v(vout)": [1e-3, 1e-5], "v(vdd)": [1.0, 1.0]}
    assert hvamp_psrr.rejection_db(vectors, "v(vdd)", 1e3, "test") == pytest.approx(80.0, abs=1e-9)
    assert hvamp_psrr.rejection_db(vectors, "v(vdd)", 100.0, "test") == pytest.approx(60.0, abs=1e-9)
    assert hvamp_psrr.rejection_db(vectors, "v(vdd)", 1e4, "test") == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("order", [(60.0, 70.0, 80.0), (80.0, 70.0, 60.0)], ids=["worst first", "worst last"])
def test_worst_level_gives_the_figures(tmp_path, capsys, order):
    hv = tuple(zero(value, 20e3) for value in order)
    vdd = tuple(flat(value - 5) for value in reversed(order))
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, hv=hv, vdd=vdd))])
    assert code == 0, err
    result = figures(out)
    for (name, _), value, other in zip(LEVELS, order, reversed(order)):
        assert result[f"hv_1k_{name}_db"] == pytest.approx(zero_reference(value, 20e3, 1e3), abs=0.05)
        assert result[f"hv_2meg_{name}_db"] == pytest.approx(zero_reference(value, 20e3, 2e6), abs=0.05)
        assert result[f"vdd_1k_{name}_db"] == pytest.approx(other - 5, abs=1e-9)
    assert result["hv_1k_db"] == pytest.approx(zero_reference(60.0, 20e3, 1e3), abs=0.05)
    assert result["hv_2meg_db"] == pytest.approx(zero_reference(60.0, 20e3, 2e6), abs=0.05)
    assert result["vdd_1k_db"] == pytest.approx(55.0, abs=1e-9)


def test_through_signoff_dir(root, tmp_path):
    folder = psrr_folder(tmp_path / "run")
    run = subprocess.run([sys.executable, "-m", "blocks.hvamp.figures.psrr"], cwd=root,
                         env={**without_signoff_dir(), "SIGNOFF_DIR": str(folder)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["vdd_1k_db"] == pytest.approx(75.0, abs=1e-9)


# the sweep's ends around 1 kHz and 2 MHz, 1% either side
@pytest.mark.parametrize("low, high, passes", [
    (990.0, 1e8, True), (1010.0, 1e8, False), (10.0, 2.02e6, True), (10.0, 1.98e6, False),
])
def test_frequency_outside_the_sweep(tmp_path, capsys, low, high, passes):
    freq = [low * (high / low) ** (k / 100) for k in range(101)]
    hv_sweeps = [None, sweep(HV, "v(vddhv)", freq), None]
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, hv_sweeps=hv_sweeps))])
    if passes:
        assert code == 0, err
        assert "hv_2meg_mid_db" in figures(out)
    else:
        assert code == 1
        assert out == ""
        assert "VOUT = 4.75 V, ripple on v(vddhv)" in err and "outside the sweep" in err


def test_source_of_zero_is_not_valid(tmp_path, capsys):
    ripples = [RIPPLE] * len(SWEEP)
    ripples[30] = 0
    hv_sweeps = [None, None, sweep(HV, "v(vddhv)", ripple=ripples)]
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, hv_sweeps=hv_sweeps))])
    assert code == 1
    assert out == ""
    assert "VOUT = 9.0 V, ripple on v(vddhv): v(vddhv) is 0" in err


@pytest.mark.parametrize("point", [40, 41])
def test_frequency_that_does_not_rise_is_not_valid(tmp_path, capsys, point):
    freq = list(SWEEP)
    freq[point] = freq[point - 1] if point == 40 else freq[point - 2]
    hv_sweeps = [sweep(HV, "v(vddhv)", freq), None, None]
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, hv_sweeps=hv_sweeps))])
    assert code == 1
    assert out == ""
    assert "VOUT = 0.5 V" in err and "does not rise" in err


@pytest.mark.parametrize("freq", [[0.0, 1e2, 1e4, 1e7], [1e2, 1e4, -1e5, 1e7], [1e2, 1e4 + 1j, 1e7]])
def test_garbled_frequency_is_not_valid(freq):
    vectors = {"frequency": freq, "v(vout)": [1e-4] * len(freq), "v(vdd)": [1.0] * len(freq)}
    with pytest.raises(RunError, match="frequency"):
        hvamp_psrr.rejection_db(vectors, "v(vdd)", 1e3, "test")


def test_unequal_lengths_are_not_valid():
    vectors = {"frequency": [1e2, 1e4], "v(vout)": [1e-4], "v(vdd)": [1.0, 1.0]}
    with pytest.raises(RunError, match="points"):
        hvamp_psrr.rejection_db(vectors, "v(vdd)", 1e3, "test")


@pytest.mark.parametrize("index", [0, 2])
def test_level_off_target_is_not_valid(tmp_path, capsys, index):
    ops = [operating_point(level) for _, level in LEVELS]
    level = LEVELS[index][1]
    ops[index]["v(vout)"] = [level + 0.11]
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, ops=ops))])
    assert code == 1
    assert out == ""
    assert f"the operating point at VOUT = {level} V" in err


@pytest.mark.parametrize("offset, passes", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_operating_point_tolerance(tmp_path, capsys, offset, passes):
    ops = [operating_point(level) for _, level in LEVELS]
    ops[1]["v(vout)"] = [4.75 + offset]
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, ops=ops))])
    assert code == (0 if passes else 1), err


@pytest.mark.parametrize("target, passes", [(4.7509, True), (4.7511, False)])
def test_files_of_another_level_are_not_valid(tmp_path, capsys, target, passes):
    ops = [operating_point(level) for _, level in LEVELS]
    ops[1] = operating_point(target)
    code, out, err = run_psrr(capsys, [str(psrr_folder(tmp_path, ops=ops))])
    if passes:
        assert code == 0, err
    else:
        assert code == 1
        assert "belong to another level" in err


def spoil(folder, case):
    if case == "no folder":
        for name in os.listdir(folder):
            os.remove(folder / name)
        os.rmdir(folder)
    elif case.startswith("no "):
        os.remove(folder / case[3:])
    elif case == "empty psrr_vdd_high.raw":
        (folder / "psrr_vdd_high.raw").write_bytes(b"")
    elif case == "garbled psrr_hv_low.raw":
        content = (folder / "psrr_hv_low.raw").read_bytes()
        (folder / "psrr_hv_low.raw").write_bytes(content.replace(b"No. Points:", b"No. Pints:"))
    elif case == "truncated psrr_hv_mid.raw":
        (folder / "psrr_hv_mid.raw").write_bytes((folder / "psrr_hv_mid.raw").read_bytes()[:-8])
    elif case == "real psrr_vdd_mid.raw":
        vectors = sweep(VDD, "v(vdd)")
        write_raw(folder / "psrr_vdd_mid.raw", {name: [complex(value).real for value in values]
                                                 for name, values in vectors.items()})
    elif case == "psrr_vdd_low.raw without v(vdd)":
        vectors = sweep(VDD, "v(vdd)")
        del vectors["v(vdd)"]
        write_raw(folder / "psrr_vdd_low.raw", vectors, "complex")


@pytest.mark.parametrize("case", ["no psrr_op_mid.raw", "no psrr_hv_high.raw", "no psrr_vdd_low.raw",
                                  "empty psrr_vdd_high.raw", "garbled psrr_hv_low.raw",
                                  "truncated psrr_hv_mid.raw", "real psrr_vdd_mid.raw",
                                  "psrr_vdd_low.raw without v(vdd)", "no folder"])
def test_unreadable_run(tmp_path, capsys, case):
    folder = psrr_folder(tmp_path / "run")
    spoil(folder, case)
    code, out, err = run_psrr(capsys, [str(folder)])
    assert code == 2
    assert out == ""
    assert err.startswith("hvamp_psrr: ")
    if case != "no folder":
        assert re.search(r"psrr_\w+\.raw", case)[0] in err


def test_usage(tmp_path, capsys, monkeypatch):
    folder = str(psrr_folder(tmp_path))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_psrr(capsys, [])[0] == 2
    code, out, err = run_psrr(capsys, [folder, folder])
    assert code == 2 and out == "" and "usage" in err
