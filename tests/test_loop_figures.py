import cmath
import math
import os
import struct

import pytest

from harlo.figures.loop import LoopError, closed_loop, margins, tian_loop_gain
from harlo.figures.raw import RawError, read_raw

FIXTURES = os.path.join(os.path.dirname(__file__), "fixtures")
ASCII_HEAD = os.path.join(FIXTURES, "loop_ascii_head.txt")
BINARY_HEAD = os.path.join(FIXTURES, "loop_binary_head.bin")
OP_HEAD = os.path.join(FIXTURES, "op_head.bin")


def decades(low, high, per_decade):
    """Frequencies from 10**low to 10**high Hz, per_decade points a decade."""
    return [10 ** (low + k / per_decade) for k in range(round((high - low) * per_decade) + 1)]


def poles(gain, *corners):
    return lambda f: gain / math.prod(1 + 1j * f / corner for corner in corners)


def sampled(function, freq):
    return [function(f) for f in freq]


def write_complex_raw(path, vectors, binary=True):
    """An ngspice raw file of complex {name: values}, the first vector being the scale."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * loop bench", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header = "\n".join(lines) + "\n"
    rows = [[complex(vectors[name][point]) for name in names] for point in range(points)]
    if binary:
        parts = [part for row in rows for value in row for part in (value.real, value.imag)]
        path.write_bytes((header + "Binary:\n").encode() + struct.pack(f"<{len(parts)}d", *parts))
    else:
        body = []
        for point, row in enumerate(rows):
            body += [f"{' ' + str(point) if index == 0 else ''}\t{value.real:.15e},{value.imag:.15e}"
                     for index, value in enumerate(row)]
            body.append("")
        path.write_text(header + "Values:\n" + "\n".join(body) + "\n")
    return path


# two-pole loop

def two_pole_reference(gain, f1, f2):
    """(ugf, pm) of gain/((1+jf/f1)(1+jf/f2)): |T| = 1 is a quadratic in f**2."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - gain ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))


@pytest.mark.parametrize("per_decade", [20, 30, 40])
@pytest.mark.parametrize("gain, f1, f2", [(1e3, 1e3, 1e6), (1e4, 10.0, 3e5), (50.0, 2e4, 2e4)])
def test_two_pole_margin(per_decade, gain, f1, f2):
    freq = decades(0, 9, per_decade)
    result = margins(freq, sampled(poles(gain, f1, f2), freq))
    ugf, pm = two_pole_reference(gain, f1, f2)
    assert result["pm_deg"] == pytest.approx(pm, abs=1)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert result["crossings"] == 1
    assert result["gm_db"] is None and result["phase_crossover_hz"] is None


# three equal poles reach -180 deg at sqrt(3) times the pole, where |T| is gain/8
@pytest.mark.parametrize("gain", [4.0, 20.0])
def test_three_pole_gain_margin(gain):
    corner = 1e5
    freq = decades(2, 8, 25)
    result = margins(freq, sampled(poles(gain, corner, corner, corner), freq))
    assert result["phase_crossover_hz"] == pytest.approx(math.sqrt(3) * corner, rel=0.01)
    assert result["gm_db"] == pytest.approx(-20 * math.log10(gain / 8), abs=0.1)
    crossing = math.sqrt(gain ** (2 / 3) - 1)
    assert result["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=1)


def test_loop_that_never_crosses_0db_fails():
    freq = decades(1, 6, 20)
    with pytest.raises(LoopError, match="never crosses 0 dB"):
        margins(freq, sampled(poles(1e3, 1e9), freq))


def test_loop_without_gain_at_the_start_fails():
    freq = decades(1, 6, 20)
    with pytest.raises(LoopError, match="no gain at the start of the band"):
        margins(freq, sampled(poles(0.5, 1e3), freq))


# several crossovers: log10|T| is a cubic with roots at the crossings and the
# phase is linear in log f, so each crossing's margin is known exactly
ROOTS = (3.03, 4.07, 5.01)


def crossover_loop(phase_at):
    def gain(f):
        x = math.log10(f)
        level = -0.5 * math.prod(x - root for root in ROOTS)
        return 10 ** level * cmath.exp(1j * math.radians(phase_at(x)))
    return gain


@pytest.mark.parametrize("phase_at, worst", [
    (lambda x: -90 - 10 * (x - 3), 2), (lambda x: -110 + 10 * (x - 3), 0)], ids=["last worst", "first worst"])
def test_worst_of_several_crossovers(phase_at, worst):
    freq = decades(1, 6, 20)
    result = margins(freq, sampled(crossover_loop(phase_at), freq))
    assert result["crossings"] == 3
    assert result["ugf_hz"] == pytest.approx(10 ** ROOTS[worst], rel=0.01)
    assert result["pm_deg"] == pytest.approx(180 + phase_at(ROOTS[worst]), abs=0.1)


# closed loop

def test_first_order_bandwidth():
    freq = decades(1, 8, 20)
    result = closed_loop(freq, sampled(poles(10.0, 3.3e4), freq))
    assert result["dc_gain"] == pytest.approx(10.0, rel=1e-6)
    assert result["bw_hz"] == pytest.approx(3.3e4, rel=0.01)
    assert result["peaking_db"] == 0


# 1/(1 - u**2 + ju/Q) peaks at Q/sqrt(1 - 1/(4Q**2)) for Q above 1/sqrt(2),
# and |H|**2 = 1/2 is a quadratic in u**2
@pytest.mark.parametrize("q", [1.0, 2.0])
def test_second_order_peaking(q):
    resonance = 1e4
    freq = decades(2, 7, 40)
    result = closed_loop(freq, [1 / (1 - (f / resonance) ** 2 + 1j * f / resonance / q) for f in freq])
    assert result["peaking_db"] == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.1)
    b = 2 - 1 / q ** 2
    assert result["bw_hz"] == pytest.approx(resonance * math.sqrt((b + math.sqrt(b * b + 4)) / 2), rel=0.01)


def test_response_that_never_falls_3db_fails():
    freq = decades(1, 6, 20)
    with pytest.raises(LoopError, match="never falls 3 dB"):
        closed_loop(freq, sampled(poles(2.0, 1e9), freq))


# tian probe

def bench_run(a, zs, zl, probe_voltage, probe_current):
    """(v(fb), v(inn), i(vprobe)) of the broken loop driven by the two probes.

    The driver is -a*v(inn) behind zs into FB, vprobe holds v(inn) - v(fb) at
    probe_voltage, iprobe pushes probe_current into FB and INN sees zl to
    ground. KCL at INN makes i(vprobe), into the + terminal, -v(inn)/zl; KCL
    at FB then fixes v(inn).
    """
    inn = (probe_voltage + probe_current * zs) / (1 + a + zs / zl)
    return inn - probe_voltage, inn, -inn / zl


def two_port(f):
    """(a, zs, zl, true loop gain) of a bilateral two-port at f."""
    a = 200 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6))
    zs = 5e3 * (1 + 1j * f / 1e5)
    zl = 2e4 / (1 + 1j * f / 3e5)
    return a, zs, zl, a * zl / (zl + zs)


def tian_inputs(freq):
    voltage_runs = [bench_run(*two_port(f)[:3], 1, 0) for f in freq]
    current_runs = [bench_run(*two_port(f)[:3], 0, 1) for f in freq]
    return [run[0] for run in voltage_runs], [run[1] for run in voltage_runs], [run[2] for run in current_runs]


# T comes out of the difference of two nearly equal products where |T| is
# small, so the band ends at 10 MHz, where |T| is still about 5e-6.
def test_tian_recovers_the_loaded_loop_gain():
    freq = decades(0, 7, 10)
    gains = tian_loop_gain(*tian_inputs(freq))
    for f, gain in zip(freq, gains):
        true = two_port(f)[3]
        assert abs(gain - true) <= 1e-9 * abs(true)


# iprobe's current leaves INN through ZL, so ngspice's i(vprobe) is negative at low frequency
def test_tian_sign_conventions():
    freq = decades(0, 7, 10)
    fb, inn, current = tian_inputs(freq)
    assert all(value.real < 0 for value in current[:5])
    flipped = [-value for value in current]
    for swapped in (tian_loop_gain(fb, inn, flipped), tian_loop_gain(inn, fb, current),
                    tian_loop_gain(inn, fb, flipped)):
        assert max(abs(gain / two_port(f)[3] - 1) for f, gain in zip(freq, swapped)) > 0.1


@pytest.mark.parametrize("fb, inn, current, says", [
    ([1], [0], [1e-3], r"v\(inn\) of the voltage run is 0 at point 0"),
    ([1, 1], [1, 1], [1e-3, 0], r"i\(vprobe\) of the current run is 0 at point 1"),
    ([-1], [1], [0.5], r"Tv \+ Ti \+ 2 is 0 at point 0"),
    ([1, 1], [1], [1], "have 2, 1 and 1 points"),
    ([], [], [], "hold no point"),
    ([math.nan], [1], [1], r"v\(fb\) at point 0 is"),
])
def test_tian_faults(fb, inn, current, says):
    with pytest.raises(LoopError, match=says):
        tian_loop_gain(fb, inn, current)


# bad inputs

BAD_SWEEPS = [
    ([1.0, 10.0, 100.0], [2.0, 1.0], "3 frequencies for 2 points"),
    ([1.0, 100.0, 10.0], [2.0, 1.0, 0.5], "does not rise at point 2"),
    ([1.0, 10.0, 10.0], [2.0, 1.0, 0.5], "does not rise at point 2"),
    ([1.0, math.nan, 100.0], [2.0, 1.0, 0.5], "frequency at point 1 is nan"),
    ([0.0, 10.0, 100.0], [2.0, 1.0, 0.5], "frequency at point 0 is 0.0"),
    ([1.0, 10.0, 100.0], [2.0, complex(math.nan, 0), 0.5], "at point 1 is"),
    ([1.0, 10.0, 100.0], [2.0, math.inf, 0.5], "at point 1 is"),
    ([1.0, 10.0, 100.0], [2.0, "1", 0.5], "at point 1 is '1', not a number"),
    ([1.0], [2.0], "has 1 points, fewer than 2"),
]


@pytest.mark.parametrize("freq, values, says", BAD_SWEEPS)
@pytest.mark.parametrize("figure", [margins, closed_loop])
def test_bad_sweeps(figure, freq, values, says):
    with pytest.raises(LoopError, match=says):
        figure(freq, values)


def test_loop_error_is_a_value_error():
    assert issubclass(LoopError, ValueError)


# raw files

def test_complex_fixtures_read():
    text, binary = read_raw(ASCII_HEAD), read_raw(BINARY_HEAD)
    names = ["frequency", "v(fb_v)", "v(inn_v)", "i(ip_v)", "v(fb_i)", "v(inn_i)", "i(ip_i)"]
    assert list(text) == list(binary) == names
    assert text["frequency"][0] == complex(0.1, 0)
    assert text["v(fb_v)"][0] == complex(-9.999435357035927e-01, 1.198645525403494e-06)
    assert text["i(ip_i)"][2] == complex(3.090431014395045e-13, -2.861076543934330e-12)
    for name in text:
        assert len(text[name]) == 3
        assert all(isinstance(value, complex) for value in binary[name])
        assert binary[name] == pytest.approx(text[name], rel=1e-14)


def test_real_fixture_reads():
    vectors = read_raw(OP_HEAD)
    assert list(vectors) == ["v(vdd)", "v(fb)", "v(ibias)", "v(inn)"]
    assert list(vectors["v(vdd)"]) == pytest.approx([3.3], rel=1e-12)
    assert all(isinstance(vectors[name][0], float) for name in vectors)


def test_real_reader_refuses_complex_data():
    with pytest.raises(RawError, match="holds complex data where real data is wanted"):
        read_raw(BINARY_HEAD, kinds=("real",))


# the excerpt starts at 0.1 Hz, where Ti is far above Tv and T is Tv
def test_tian_on_the_fixture():
    vectors = read_raw(BINARY_HEAD)
    gains = tian_loop_gain(vectors["v(fb_v)"], vectors["v(inn_v)"], vectors["i(ip_i)"])
    for fb, inn, gain in zip(vectors["v(fb_v)"], vectors["v(inn_v)"], gains):
        assert gain == pytest.approx(-fb / inn, rel=1e-6)
        assert abs(gain) > 1e4 and abs(math.degrees(cmath.phase(gain))) < 5


@pytest.mark.parametrize("binary", [True, False])
def test_margins_through_a_raw_file(tmp_path, binary):
    freq = decades(0, 8, 20)
    fb, inn, current = tian_inputs(freq)
    vectors = {"frequency": freq, "v(fb)": fb, "v(inn)": inn, "i(vprobe)": current}
    read = read_raw(write_complex_raw(tmp_path / "loop.raw", vectors, binary))
    result = margins(read["frequency"], tian_loop_gain(read["v(fb)"], read["v(inn)"], read["i(vprobe)"]))
    direct = margins(freq, [two_port(f)[3] for f in freq])
    assert result["pm_deg"] == pytest.approx(direct["pm_deg"], abs=1e-6)
    assert result["ugf_hz"] == pytest.approx(direct["ugf_hz"], rel=1e-9)


def garbled(path, case):
    """Writes the raw file of a read-error case from the fixture excerpts."""
    binary = open(BINARY_HEAD, "rb").read()
    text = open(ASCII_HEAD).read()
    if case == "truncated":
        path.write_bytes(binary[:-8])
    elif case == "longer":
        path.write_bytes(binary + bytes(16))
    elif case == "ascii truncated":
        path.write_text(text[:text.index("\n 2\t")])
    elif case == "no imaginary part":
        path.write_text(text.replace("5.646429640726591e-05,1.198645525403494e-06", "5.646429640726591e-05", 1))
    elif case == "three parts":
        path.write_text(text.replace("1.000000000000000e-01,0.000000000000000e+00", "1e-1,0,0", 1))
    elif case == "not a number":
        path.write_text(text.replace("3.384357004426420e+01,", "3.38435_7e+01,", 1))
    elif case == "nan":
        path.write_text(text.replace("3.090431014395045e-13,", "nan,", 1))
    elif case == "garbled flags":
        path.write_bytes(binary.replace(b"Flags: complex", b"Flags: cmplx"))
    elif case == "two flags":
        path.write_bytes(binary.replace(b"Flags: complex", b"Flags: complex real"))
    elif case == "no flags":
        path.write_bytes(binary.replace(b"Flags: complex\n", b""))
    elif case == "empty":
        path.write_bytes(b"")
    return path


RAW_ERRORS = [
    ("truncated", r"is truncated: 328 bytes of data where 3 points of 7 complex vectors take 336"),
    ("longer", "more than the 3 points"),
    ("ascii truncated", "is truncated"),
    ("no imaginary part", r"v\(inn_v\) at point 0 reads '5.646429640726591e-05', not 're,im'"),
    ("three parts", "frequency at point 0 reads '1e-1,0,0', not 're,im'"),
    ("not a number", r"v\(fb_i\) at point 0 reads"),
    ("nan", r"i\(ip_i\) is \(nan.*\) at point 2"),
    ("garbled flags", "flags 'cmplx' are neither 'real' nor 'complex'"),
    ("two flags", "flags 'complex real' are neither"),
    ("no flags", "has no 'Flags:' line"),
    ("empty", "is empty"),
    ("missing", "cannot read"),
]


@pytest.mark.parametrize("case, says", RAW_ERRORS)
def test_raw_errors(tmp_path, case, says):
    path = garbled(tmp_path / "loop.raw", case)
    with pytest.raises(RawError, match=says) as error:
        read_raw(path)
    assert str(path) in str(error.value)
