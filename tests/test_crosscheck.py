import math
import os

import pytest

from blocks.hvamp import loop_model as loop
from blocks.hvamp import sizing as hvamp
from blocks.hvamp.checks import crosscheck, psrr_hand
from harlo.figures.post import RunError

from tools import write_raw

VDDHV = 10.0


def operating_point(vout):
    vectors = {"v(vddhv)": VDDHV, "v(vdd)": 3.3, "v(vout)": vout, "v(target)": vout, "v(fb)": vout / 11}
    return {name: [value] for name, value in vectors.items()}


def ripple_run(rejection_db, tone=True, low=None):
    """Transient vectors of 4 ms with 100 mV of 1 kHz on VDDHV and VOUT at 9 V carrying the rejected tone."""
    steps = 4000
    time = [4e-3 * k / steps for k in range(steps + 1)]
    amplitude = 0.1 * 10 ** (-rejection_db / 20)
    supply = [VDDHV + 0.1 * math.sin(2 * math.pi * 1e3 * t) for t in time]
    if tone:
        vout = [9.0 + amplitude * math.sin(2 * math.pi * 1e3 * t - 0.4) for t in time]
    else:
        vout = [9.0 + amplitude * math.sin(2 * math.pi * 1370.0 * t) for t in time]
    vectors = {"time": time, "v(vout)": vout, "v(vddhv)": supply, "v(fb)": [v / 11 for v in vout]}
    if low is not None:
        vectors["v(fb)"][steps // 2] = low
    return vectors


def figures(bw_hz, rise_us, ac_db=66.5, tran_db=66.5):
    """ac, step and psrr figures with one bandwidth and rise time at every level."""
    ac = {f"bw_{name}_hz": bw_hz for name, _ in crosscheck.hvamp_ac.LEVELS}
    step = {f"rise_small_{name}_us": rise_us for name, _ in crosscheck.hvamp_ac.LEVELS}
    psrr = {f"hv_1k_{name}_db": 80.0 for name, _ in crosscheck.hvamp_ac.LEVELS}
    psrr["hv_1k_high_db"] = ac_db
    return ac, step, psrr, tran_db


def rise_for(bw_hz):
    """The rise time in us whose 0.35 / rise equals bw_hz."""
    return crosscheck.RISE_FACTOR / bw_hz * 1e6


# bandwidth against rise time

@pytest.mark.parametrize("ratio, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False),
                                           (2.0, False), (0.5, False), (1.0, True)])
def test_bandwidth_tolerance(ratio, agrees):
    result, disagreements = crosscheck.compare(*figures(100e3, rise_for(100e3 * ratio)))
    assert result["bw_dev_pct"] == pytest.approx(abs(ratio - 1) * 100)
    assert (not disagreements) is agrees


@pytest.mark.parametrize("first, second", [(1.05, 1.15), (1.15, 1.05)])
def test_worst_bandwidth_level_both_orders(first, second):
    ac, step, psrr, tran = figures(100e3, rise_for(100e3))
    step["rise_small_low_us"] = rise_for(100e3 * first)
    step["rise_small_high_us"] = rise_for(100e3 * second)
    result, disagreements = crosscheck.compare(ac, step, psrr, tran)
    assert result["bw_dev_pct"] == pytest.approx(15.0)
    assert result["bw_dev_low_pct"] == pytest.approx((first - 1) * 100)
    assert result["bw_dev_high_pct"] == pytest.approx((second - 1) * 100)
    assert not disagreements


def test_one_level_past_the_tolerance_disagrees():
    ac, step, psrr, tran = figures(100e3, rise_for(100e3))
    step["rise_small_mid_us"] = rise_for(125e3)
    _, disagreements = crosscheck.compare(ac, step, psrr, tran)
    assert len(disagreements) == 1 and "mid" in disagreements[0]


@pytest.mark.parametrize("bw, rise", [(0.0, 2.4), (100e3, 0.0), (-1.0, 2.4), (100e3, -2.4)])
def test_bandwidth_without_value_fails(bw, rise):
    with pytest.raises(RunError):
        crosscheck.bandwidth_deviation_pct(bw, rise)


def test_first_order_rise_time_gives_its_bandwidth():
    # 10-90% of a single pole is ln(9) time constants, and 0.35 is 2.2 / (2 pi) rounded
    bw = 136e3
    rise = math.log(9) / (2 * math.pi * bw) * 1e6
    assert crosscheck.bandwidth_deviation_pct(bw, rise) < 0.5


# rejection against the transient

@pytest.mark.parametrize("tran, agrees", [(68.49, True), (68.51, False), (64.51, True), (64.49, False)])
def test_rejection_tolerance(tran, agrees):
    result, disagreements = crosscheck.compare(*figures(100e3, rise_for(100e3), 66.5, tran))
    assert result["psrr_dev_db"] == pytest.approx(abs(tran - 66.5))
    assert (not disagreements) is agrees


def test_rejection_pairs_the_nine_volt_level():
    ac, step, psrr, _ = figures(100e3, rise_for(100e3))
    psrr["hv_1k_mid_db"] = 60.0
    result, _ = crosscheck.compare(ac, step, psrr, 66.5)
    assert result["psrr_ac_db"] == 66.5


@pytest.mark.parametrize("rejection", [66.5, 45.0])
def test_ripple_rejection_reads_the_tone(rejection):
    assert crosscheck.ripple_rejection(operating_point(9.0), ripple_run(rejection)) == pytest.approx(rejection,
                                                                                                     abs=0.1)


def test_ripple_without_the_tone_fails():
    with pytest.raises(RunError, match="ripple"):
        crosscheck.ripple_rejection(operating_point(9.0), ripple_run(66.5, tone=False))


@pytest.mark.parametrize("low, passes", [(-0.49, True), (-0.51, False)])
def test_ripple_rails(low, passes):
    run = ripple_run(66.5, low=low)
    if passes:
        crosscheck.ripple_rejection(operating_point(9.0), run)
    else:
        with pytest.raises(RunError, match="v\\(fb\\)"):
            crosscheck.ripple_rejection(operating_point(9.0), run)


def test_ripple_operating_point_off_target_fails():
    op = operating_point(9.0)
    op["v(vout)"] = [8.8]
    with pytest.raises(RunError):
        crosscheck.ripple_rejection(op, ripple_run(66.5))


def test_ripple_files(tmp_path):
    write_raw(tmp_path / "ripple_op.raw", operating_point(9.0))
    write_raw(tmp_path / "ripple.raw", ripple_run(66.5))
    op, tran = crosscheck.load_ripple(str(tmp_path))
    assert crosscheck.ripple_rejection(op, tran) == pytest.approx(66.5, abs=0.1)


@pytest.mark.parametrize("content", [b"", b"Title: x\nNo. Variables: 2\n", b"\x00\x01garbage"])
def test_empty_or_garbled_ripple_file_fails(tmp_path, content):
    write_raw(tmp_path / "ripple_op.raw", operating_point(9.0))
    (tmp_path / "ripple.raw").write_bytes(content)
    with pytest.raises(crosscheck.RawError):
        crosscheck.load_ripple(str(tmp_path))


def test_missing_ripple_file_fails(tmp_path):
    write_raw(tmp_path / "ripple_op.raw", operating_point(9.0))
    with pytest.raises(crosscheck.RawError):
        crosscheck.load_ripple(str(tmp_path))


# running the decks

def test_compose_keeps_the_title_and_includes_both_files():
    text = crosscheck.compose("hvamp test deck\nvdd vdd 0 {vdd}\n", "/h/header.spice", "/n/cells.spice")
    lines = text.split("\n")
    assert lines[0] == "hvamp test deck"
    assert lines[1] == '.include "/h/header.spice"' and lines[2] == '.include "/n/cells.spice"'
    assert "vdd vdd 0 {vdd}" in lines and ".end" in lines


@pytest.mark.parametrize("deck", ["", ".param x=1\nvdd vdd 0 1\n", "\nvdd vdd 0 1\n"])
def test_compose_without_title_fails(deck):
    with pytest.raises(crosscheck.CheckError):
        crosscheck.compose(deck, "header.spice", "cells.spice")


def fake_ngspice(folder, log, code=0):
    """An ngspice on PATH that prints log and exits with code."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}\nEOF\nexit {code}\n")
    script.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("log, code", [("Error: unknown subckt: hvamp", 0), ("Timestep too small", 0),
                                       ("doing analysis", 1)])
def test_failing_ngspice_run_fails(tmp_path, monkeypatch, log, code):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", log, code) + os.pathsep + os.environ["PATH"])
    with pytest.raises(crosscheck.CheckError):
        crosscheck.run_deck("ac", "header.spice", "cells.spice", str(tmp_path / "run"))


def test_clean_ngspice_run_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "Doing analysis at TEMP = 27") + os.pathsep
                       + os.environ["PATH"])
    place = crosscheck.run_deck("step", "header.spice", "cells.spice", str(tmp_path / "run"))
    assert open(os.path.join(place, "run.sp")).read().startswith("hvamp step bench")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(crosscheck.CheckError, match="ngspice"):
        crosscheck.run_deck("ac", "header.spice", "cells.spice", str(tmp_path / "run"))


def test_main_without_signoff_settings_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert crosscheck.main([]) == 2
    assert crosscheck.main(["extra"]) == 2


def test_main_with_failing_ngspice_exits_2(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "Error: no such model") + os.pathsep
                       + os.environ["PATH"])
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert crosscheck.main([]) == 2


# the 2 MHz hand calculation

def test_hand_rejection_formula():
    load_admittance = 2 * math.pi * psrr_hand.FREQUENCY * psrr_hand.LOAD
    assert psrr_hand.hand_rejection(load_admittance, 1.0) == pytest.approx(0.0)
    assert psrr_hand.hand_rejection(load_admittance, 0.01j) == pytest.approx(40.0)
    assert psrr_hand.hand_rejection(2 * load_admittance, 0.01) == pytest.approx(40.0 - 20 * math.log10(2))
    with pytest.raises(psrr_hand.HandError):
        psrr_hand.hand_rejection(load_admittance, 0.0)


MID_LAG, HIGH_LAG = 0.008, 0.15


def model_gm1(vout):
    corner = loop.BY_CORNER["tt"]
    return loop.parameters(corner, vout, loop.mim_cap(hvamp.CC_W, hvamp.CC_L, hvamp.CC_PLATES, "typical"))["MP1"][0]


def write_psrr_run(folder, shift_db):
    run = folder / psrr_hand.RUN
    run.mkdir(parents=True)
    lines = []
    for (name, vout), lag in zip(psrr_hand.LEVELS, (MID_LAG, HIGH_LAG)):
        vectors = {"frequency": [1e6, 4e6], "v(vout)": [1e-3, 1e-3], "v(vddhv)": [1.0, 1.0],
                   "v(xdut.pg1)": [1 - lag, 1 - lag]}
        write_raw(run / f"psrr_hv_{name}.raw", vectors, "complex")
        lines.append(f"hv_2meg_{name}_db = {psrr_hand.hand_rejection(model_gm1(vout), lag) + shift_db}")
    (run / "post.log").write_text("\n".join(lines) + "\n")
    return str(folder)


@pytest.mark.parametrize("shift, status", [(2.9, 0), (-2.9, 0), (3.1, 1), (-3.1, 1), (6.0, 1)])
def test_hand_check_tolerance(tmp_path, shift, status):
    assert psrr_hand.main([write_psrr_run(tmp_path, shift)]) == status


def test_hand_check_missing_inputs(tmp_path):
    assert psrr_hand.main([str(tmp_path / "none")]) == 2
    assert psrr_hand.main([str(tmp_path)]) == 2
    folder = write_psrr_run(tmp_path / "run", 0.0)
    os.remove(os.path.join(folder, psrr_hand.RUN, "psrr_hv_high.raw"))
    assert psrr_hand.main([folder]) == 2


def test_hand_check_outside_the_sweep(tmp_path):
    with pytest.raises(psrr_hand.HandError):
        psrr_hand.at_frequency({"frequency": [1e3, 1e5], "v(vout)": [1, 1]}, "v(vout)", 2e6)


def test_divider_rejection():
    mp2 = hvamp.BY_NAME["MP2"]
    overlap = 1.9771e-10 * mp2.w * 1e-6 * mp2.nf
    db, coupling = psrr_hand.divider_rejection("mid")
    assert coupling == pytest.approx(overlap)
    assert db == pytest.approx(20 * math.log10((10e-12 + overlap) / overlap))
    db, coupling = psrr_hand.divider_rejection("high")
    assert coupling == pytest.approx(loop.gate_cap("MP2"))
    assert 30 < db < 40
