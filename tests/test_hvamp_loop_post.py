import math
import os
import re
import subprocess
import sys

import pytest

from blocks.hvamp.figures import ac as hvamp_ac
from blocks.hvamp.figures import loop as hvamp_loop
from harlo.figures.loop import tian_loop_gain

from tools import write_raw

VDDHV = 10.0
TARGET = 4.75
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def decades(low, high, per_decade):
    """Frequencies from 10**low to 10**high Hz, per_decade points a decade."""
    return [10 ** (low + k / per_decade) for k in range(round((high - low) * per_decade) + 1)]


def operating_point(vout, changes=None):
    """The one-point vectors of op.raw at a VOUT level, some nodes set by changes."""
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


# loop post script

def two_poles(gain, f1, f2):
    return lambda f: gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def two_pole_reference(gain, f1, f2):
    """(ugf, pm) of gain/((1+jf/f1)(1+jf/f2)): |T| = 1 is a quadratic in f**2."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))


LOOP = two_poles(1e3, 1e3, 1e6)
UGF, PM = two_pole_reference(1e3, 1e3, 1e6)
INN = 0.3 - 0.4j


def probe_vectors(gain, freq):
    """frequency, v(fb_v), v(inn_v) and i(probe_i) whose Tian loop gain is gain(f).

    With Ti = 3T the formula T = (Tv*Ti - 1)/(Tv + Ti + 2) holds for
    Tv = 1.5T + 1 + 1/(2T), so neither run alone gives T.
    """
    loop = [gain(f) for f in freq]
    tv = [1.5 * t + 1 + 1 / (2 * t) for t in loop]
    ti = [3 * t for t in loop]
    return {"frequency": freq, "v(fb_v)": [-value * INN for value in tv], "v(inn_v)": [INN] * len(freq),
            "i(probe_i)": [-1 / (value + 1) for value in ti]}


def loop_folder(folder, gain=LOOP, op=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "op.raw", op or operating_point(TARGET))
    write_raw(folder / "loop.raw", probe_vectors(gain, decades(-1, 9, 40)), "complex")
    return folder


def run_loop(capsys, argv):
    code = hvamp_loop.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def test_probe_vectors_give_the_loop_gain():
    freq = decades(-1, 9, 40)
    vectors = probe_vectors(LOOP, freq)
    gains = tian_loop_gain(vectors["v(fb_v)"], vectors["v(inn_v)"], vectors["i(probe_i)"])
    for f, gain in zip(freq, gains):
        assert abs(gain / LOOP(f) - 1) < 1e-9
    assert max(abs(-fb / inn / LOOP(f) - 1) for f, fb, inn in
               zip(freq, vectors["v(fb_v)"], vectors["v(inn_v)"])) > 0.4


def test_two_pole_loop(tmp_path, capsys):
    code, out, err = run_loop(capsys, [str(loop_folder(tmp_path / "run"))])
    assert code == 0, err
    result = figures(out)
    assert result["pm_deg"] == pytest.approx(PM, abs=1)
    assert result["ugf_hz"] == pytest.approx(UGF, rel=0.02)
    assert result["vout_op"] == TARGET
    assert result["crossings"] == 1
    assert "gm_db" not in result and "phase_crossover_hz" not in result
    assert "no gm_db" in err


# three equal poles reach -180 deg at sqrt(3) times the pole, where |T| is gain/8
def test_three_pole_loop_has_a_gain_margin(tmp_path, capsys):
    corner = 1e5
    code, out, err = run_loop(capsys, [str(loop_folder(tmp_path, lambda f: 4 / (1 + 1j * f / corner) ** 3))])
    assert code == 0, err
    result = figures(out)
    assert result["phase_crossover_hz"] == pytest.approx(math.sqrt(3) * corner, rel=0.01)
    assert result["gm_db"] == pytest.approx(-20 * math.log10(4 / 8), abs=0.1)
    crossing = math.sqrt(4 ** (2 / 3) - 1)
    assert result["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=1)


def test_signoff_dir_gives_the_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(loop_folder(tmp_path / "run")))
    code, out, err = run_loop(capsys, [])
    assert code == 0, err
    assert figures(out)["pm_deg"] == pytest.approx(PM, abs=1)


def without_signoff_dir():
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return environment


@pytest.mark.parametrize("vout, code", [(TARGET, 0), (TARGET + 0.5, 1), (None, 2)], ids=["ok", "off target", "no op"])
def test_module_exit_codes(root, tmp_path, vout, code):
    folder = loop_folder(tmp_path / "run", op=operating_point(TARGET, {"v(vout)": vout}) if vout else None)
    if vout is None:
        os.remove(folder / "op.raw")
    run = subprocess.run([sys.executable, "-m", "blocks.hvamp.figures.loop", str(folder)], cwd=root,
                         env=without_signoff_dir(), capture_output=True, text=True, timeout=60)
    assert run.returncode == code, run.stderr
    if code == 0:
        result = figures(run.stdout)
        assert result["pm_deg"] == pytest.approx(PM, abs=1)
        assert result["ugf_hz"] == pytest.approx(UGF, rel=0.02)
    else:
        assert run.stdout == "" and run.stderr.startswith("hvamp_loop: ")


@pytest.mark.parametrize("node, value, passes", [
    ("v(xdut.n16)", -0.09, True), ("v(xdut.n16)", -0.11, False),
    ("v(xdut.pg1)", VDDHV + 0.09, True), ("v(xdut.pg1)", VDDHV + 0.11, False),
    ("v(vout)", TARGET + 0.09, True), ("v(vout)", TARGET + 0.11, False),
    ("v(vout)", TARGET - 0.09, True), ("v(vout)", TARGET - 0.11, False),
])
def test_operating_point_limits(tmp_path, capsys, node, value, passes):
    op = operating_point(TARGET, {node: value})
    code, out, err = run_loop(capsys, [str(loop_folder(tmp_path, op=op))])
    if passes:
        assert code == 0, err
        assert "pm_deg" in figures(out)
    else:
        assert code == 1
        assert out == ""
        assert "run not valid" in err
        assert ("VOUT" if node == "v(vout)" else node) in err


def test_loop_that_never_crosses_0db_is_not_valid(tmp_path, capsys):
    code, out, err = run_loop(capsys, [str(loop_folder(tmp_path, lambda f: 1e3 / (1 + 1j * f / 1e12)))])
    assert code == 1
    assert "pm_deg" not in out
    assert "never crosses 0 dB" in err


def spoil(folder, case):
    if case == "no op.raw":
        os.remove(folder / "op.raw")
    elif case == "no loop.raw":
        os.remove(folder / "loop.raw")
    elif case == "real loop.raw":
        vectors = probe_vectors(LOOP, decades(-1, 9, 40))
        write_raw(folder / "loop.raw", {name: [complex(value).real for value in values]
                                        for name, values in vectors.items()})
    elif case == "truncated loop.raw":
        content = (folder / "loop.raw").read_bytes()
        (folder / "loop.raw").write_bytes(content[:-8])
    elif case == "loop.raw without i(probe_i)":
        vectors = probe_vectors(LOOP, decades(-1, 9, 40))
        del vectors["i(probe_i)"]
        write_raw(folder / "loop.raw", vectors, "complex")
    elif case == "op.raw without v(target)":
        op = operating_point(TARGET)
        del op["v(target)"]
        write_raw(folder / "op.raw", op)
    elif case == "complex op.raw":
        write_raw(folder / "op.raw", {"frequency": [1.0], **operating_point(TARGET)}, "complex")
    elif case == "empty op.raw":
        (folder / "op.raw").write_bytes(b"")
    elif case == "no folder":
        for name in ("op.raw", "loop.raw"):
            os.remove(folder / name)
        os.rmdir(folder)


@pytest.mark.parametrize("case", ["no op.raw", "no loop.raw", "real loop.raw", "truncated loop.raw",
                                  "loop.raw without i(probe_i)", "op.raw without v(target)", "complex op.raw",
                                  "empty op.raw", "no folder"])
def test_unreadable_loop_run(tmp_path, capsys, case):
    folder = loop_folder(tmp_path / "run")
    spoil(folder, case)
    code, out, err = run_loop(capsys, [str(folder)])
    assert code == 2
    assert out == ""
    assert err.startswith("hvamp_loop: ")


def test_loop_usage(tmp_path, capsys, monkeypatch):
    folder = str(loop_folder(tmp_path / "run"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_loop(capsys, [])[0] == 2
    monkeypatch.setenv("SIGNOFF_DIR", "")
    assert run_loop(capsys, [])[0] == 2
    code, out, err = run_loop(capsys, [folder, folder])
    assert code == 2 and out == "" and "usage" in err


# ac post script

def first_order(gain, corner):
    return lambda f: gain / (1 + 1j * f / corner)


def second_order(gain, resonance, q):
    return lambda f: gain / (1 - (f / resonance) ** 2 + 1j * f / resonance / q)


# 1/(1 - u**2 + ju/Q) peaks at Q/sqrt(1 - 1/(4Q**2)) for Q above 1/sqrt(2),
# and |H|**2 = 1/2 is a quadratic in u**2
def second_order_reference(resonance, q):
    """(bw, peaking_db) of second_order."""
    b = 2 - 1 / q ** 2
    return resonance * math.sqrt((b + math.sqrt(b * b + 4)) / 2), 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


SLOW = first_order(11.0, 2e5)
MIDDLE = second_order(11.0, 3e6, 1.0)
PEAKED = second_order(11.0, 1e6, 2.0)
REFERENCE = {SLOW: (2e5, 0.0), MIDDLE: second_order_reference(3e6, 1.0), PEAKED: second_order_reference(1e6, 2.0)}
VIN = 0.4 - 0.3j


def ac_folder(folder, responses, ops=None):
    """ac_op_LEVEL.raw and ac_LEVEL.raw of each level, responses and op vectors given in level order."""
    folder.mkdir(parents=True, exist_ok=True)
    freq = decades(2, 9, 40)
    for k, ((name, level), response) in enumerate(zip(hvamp_ac.LEVELS, responses)):
        write_raw(folder / f"ac_op_{name}.raw", ops[k] if ops else operating_point(level))
        ac = {"frequency": freq, "v(vout)": [response(f) * VIN for f in freq], "v(vin)": [VIN] * len(freq)}
        write_raw(folder / f"ac_{name}.raw", ac, "complex")
    return folder


def run_ac(capsys, argv):
    code = hvamp_ac.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("responses", [(SLOW, MIDDLE, PEAKED), (PEAKED, MIDDLE, SLOW)],
                         ids=["slowest first", "slowest last"])
def test_worst_level_gives_the_figures(tmp_path, capsys, responses):
    code, out, err = run_ac(capsys, [str(ac_folder(tmp_path, responses))])
    assert code == 0, err
    result = figures(out)
    for (name, _), response in zip(hvamp_ac.LEVELS, responses):
        bw, peaking = REFERENCE[response]
        assert result[f"bw_{name}_hz"] == pytest.approx(bw, rel=0.01)
        assert result[f"peaking_{name}_db"] == pytest.approx(peaking, abs=0.1)
        assert result[f"gain_{name}"] == pytest.approx(11.0, rel=1e-6)
    assert result["bw_hz"] == pytest.approx(2e5, rel=0.01)
    assert result["peaking_db"] == pytest.approx(REFERENCE[PEAKED][1], abs=0.1)


def test_ac_through_signoff_dir(root, tmp_path):
    folder = ac_folder(tmp_path / "run", (MIDDLE, SLOW, PEAKED))
    run = subprocess.run([sys.executable, "-m", "blocks.hvamp.figures.ac"], cwd=root,
                         env={**without_signoff_dir(), "SIGNOFF_DIR": str(folder)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert result["bw_hz"] == pytest.approx(2e5, rel=0.01)
    assert result["peaking_db"] == pytest.approx(REFERENCE[PEAKED][1], abs=0.1)


# 11 within 5% is 10.45 to 11.55
@pytest.mark.parametrize("gain, passes", [(10.46, True), (10.44, False), (11.54, True), (11.56, False)])
def test_low_frequency_gain_tolerance(tmp_path, capsys, gain, passes):
    code, out, err = run_ac(capsys, [str(ac_folder(tmp_path, (SLOW, first_order(gain, 5e5), PEAKED)))])
    if passes:
        assert code == 0, err
        assert figures(out)["gain_mid"] == pytest.approx(gain, rel=1e-6)
    else:
        assert code == 1
        assert out == ""
        assert "VOUT = 4.75 V: the low-frequency gain" in err


@pytest.mark.parametrize("index", [0, 2])
def test_response_that_never_falls_3db_is_not_valid(tmp_path, capsys, index):
    responses = [SLOW, MIDDLE, PEAKED]
    responses[index] = first_order(11.0, 1e12)
    code, out, err = run_ac(capsys, [str(ac_folder(tmp_path, responses))])
    assert code == 1
    assert out == ""
    level = hvamp_ac.LEVELS[index][1]
    assert f"VOUT = {level} V: the response never falls 3 dB" in err


def test_level_off_target_is_not_valid(tmp_path, capsys):
    ops = [operating_point(level) for _, level in hvamp_ac.LEVELS]
    ops[1]["v(vout)"] = [4.75 + 0.11]
    code, out, err = run_ac(capsys, [str(ac_folder(tmp_path, (SLOW, MIDDLE, PEAKED), ops))])
    assert code == 1
    assert out == ""
    assert "the operating point at VOUT = 4.75 V" in err


@pytest.mark.parametrize("name, truncate", [("ac_high.raw", False), ("ac_op_low.raw", False), ("ac_mid.raw", True)])
def test_unreadable_ac_run(tmp_path, capsys, name, truncate):
    folder = ac_folder(tmp_path, (SLOW, MIDDLE, PEAKED))
    if truncate:
        (folder / name).write_bytes((folder / name).read_bytes()[:-8])
    else:
        os.remove(folder / name)
    code, out, err = run_ac(capsys, [str(folder)])
    assert code == 2
    assert out == ""
    assert name in err


def test_ac_usage(tmp_path, capsys, monkeypatch):
    folder = str(ac_folder(tmp_path, (SLOW, MIDDLE, PEAKED)))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_ac(capsys, [])[0] == 2
    code, out, err = run_ac(capsys, [folder, folder])
    assert code == 2 and out == "" and "usage" in err
