import math
import subprocess
import sys

import pytest

from blocks.hvamp import sizing as hvamp
from blocks.hvamp.checks import dc_hand as hvamp_hand

HAND = hvamp_hand.hand_figures()
# thirty fixed values of zero mean and unit sample sigma
UNIT = [math.sin(1.7 * k + 0.3) for k in range(30)]
MEAN = sum(UNIT) / len(UNIT)
SPREAD = math.sqrt(sum((value - MEAN) ** 2 for value in UNIT) / (len(UNIT) - 1))
NORMAL = [(value - MEAN) / SPREAD for value in UNIT]


def write_run(folder, gain, iddhv_ua, offset_mv, vout_top, iref_ua):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"gain_min = {gain - 0.002}\ngain_max = {gain + 0.002}\n"
                                     f"iddhv_max_ua = {iddhv_ua}\noffset_out_mv = {offset_mv}\n"
                                     f"vout_top = {vout_top}\niref_ua = {iref_ua}\n")


def write_bench(path, iddhv=1.0, gain=1.0, gain_sigma=1.0, offset_sigma=1.0, vout_top=1.0, iref=1.0, samples=30):
    """A dc folder whose figures are the hand values times the given factors."""
    write_run(path / "tt", HAND["gain"] * gain, HAND["iddhv_ua"] * iddhv, 0.1, HAND["vout_top"] * vout_top,
              HAND["iref_ua"] * iref)
    for k in range(samples):
        spread_gain = HAND["gain"] * (1 + NORMAL[k] * HAND["gain_sigma_pct"] / 100 * gain_sigma)
        offset = NORMAL[(k + 7) % 30] * HAND["offset_sigma_mv"] * offset_sigma
        write_run(path / f"tt_sample_{k + 1}", spread_gain, HAND["iddhv_ua"], offset, HAND["vout_top"],
                  HAND["iref_ua"])
    return path


def verdicts(path):
    typical, samples = hvamp_hand.read_folder(str(path))
    return {row[0]: row[-1] for row in hvamp_hand.compare(HAND, hvamp_hand.simulated_figures(typical, samples))}


def test_matching_bench_passes(tmp_path):
    assert all(verdicts(write_bench(tmp_path)).values())
    assert hvamp_hand.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("factor, passes", [(1.14, True), (1.16, False), (0.86, True), (0.84, False), (2.0, False)])
def test_iddhv_tolerance(tmp_path, factor, passes):
    assert verdicts(write_bench(tmp_path, iddhv=factor))["IDDHV at tt, uA"] is passes


@pytest.mark.parametrize("factor, passes", [(1.004, True), (1.006, False), (0.996, True), (0.994, False), (0.5, False)])
def test_gain_tolerance(tmp_path, factor, passes):
    assert verdicts(write_bench(tmp_path, gain=factor))["gain at tt, V/V"] is passes


@pytest.mark.parametrize("factor, passes", [(1.004, True), (1.006, False), (0.996, True), (0.994, False)])
def test_vout_top_tolerance(tmp_path, factor, passes):
    assert verdicts(write_bench(tmp_path, vout_top=factor))["VOUT at VIN = 0.830 V at tt, V"] is passes


@pytest.mark.parametrize("factor, passes", [(1.09, True), (1.11, False), (0.91, True), (0.89, False), (0.5, False)])
def test_reference_tolerance(tmp_path, factor, passes):
    assert verdicts(write_bench(tmp_path, iref=factor))["mirror reference at tt, uA"] is passes


@pytest.mark.parametrize("factor, passes", [(1.35, True), (1.45, False), (0.75, True), (0.69, False), (2.0, False)])
def test_sigma_tolerances_both_ways(tmp_path, factor, passes):
    found = verdicts(write_bench(tmp_path, gain_sigma=factor, offset_sigma=factor))
    assert found["gain sigma over the samples, %"] is passes
    assert found["sigma of VOUT - 11 VIN at 4.75 V, mV"] is passes


def test_failing_pair_fails_the_command(tmp_path):
    write_bench(tmp_path, offset_sigma=2.0)
    assert hvamp_hand.main([str(tmp_path)]) == 1


def test_missing_folder_and_files(tmp_path):
    assert hvamp_hand.main([str(tmp_path / "none")]) == 2
    write_bench(tmp_path / "a")
    (tmp_path / "a" / "tt" / "post.log").unlink()
    assert hvamp_hand.main([str(tmp_path / "a")]) == 2
    write_bench(tmp_path / "b")
    (tmp_path / "b" / "tt_sample_4" / "post.log").unlink()
    assert hvamp_hand.main([str(tmp_path / "b")]) == 2
    assert hvamp_hand.main([]) == 2


def test_too_few_samples(tmp_path):
    write_bench(tmp_path, samples=9)
    with pytest.raises(hvamp_hand.HandError, match="9 mismatch samples"):
        hvamp_hand.read_folder(str(tmp_path))


@pytest.mark.parametrize("extra, message", [("garbage here\n", "not a 'name = number' line"),
                                            ("gain_mid = eleven\n", "is not a number"),
                                            ("hyst_mv = nan\n", "is nan")])
def test_garbled_log(tmp_path, extra, message):
    write_bench(tmp_path)
    log = tmp_path / "tt_sample_3" / "post.log"
    log.write_text(log.read_text() + extra)
    with pytest.raises(hvamp_hand.HandError, match=message):
        hvamp_hand.read_folder(str(tmp_path))


def test_missing_figure(tmp_path):
    write_bench(tmp_path)
    log = tmp_path / "tt" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "iddhv" not in line) + "\n")
    with pytest.raises(hvamp_hand.HandError, match="no iddhv_max_ua"):
        hvamp_hand.read_folder(str(tmp_path))


def test_runs_as_a_module(tmp_path, root):
    write_bench(tmp_path)
    run = subprocess.run([sys.executable, "-m", "blocks.hvamp.checks.dc_hand", str(tmp_path)], cwd=root,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "IDDHV at tt" in run.stdout


def test_hand_figures_follow_the_sizing_code():
    assert HAND["gain"] == hvamp.gain()
    assert HAND["offset_sigma_mv"] == pytest.approx(1e3 * hvamp.output_offset_sigma())
