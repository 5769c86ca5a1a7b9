"""Figures of the hvamp ripple bench, read from the raw files that blocks/hvamp/benches/hvamp_psrr.sp writes.

    python3 -m blocks.hvamp.figures.psrr [FOLDER]

FOLDER, $SIGNOFF_DIR by default, holds psrr_op_LEVEL.raw, psrr_hv_LEVEL.raw
and psrr_vdd_LEVEL.raw for the levels low, mid and high. The rejection of
ripple on VDDHV at 1 kHz and 2 MHz and on VDD at 1 kHz is printed in dB for
each level, and hv_1k_db, hv_2meg_db and vdd_1k_db are the smallest of the
three levels. The exit code is 1 when the run is not valid and 2 when a file
cannot be read.
"""

import bisect
import math
import sys

from harlo.figures.loop import LoopError, band
from harlo.figures.post import RunError, run_post
from harlo.figures.raw import read_run

from .ac import LEVELS
from .operating_point import OP_VECTORS, check_operating_point

HV_VECTORS = ("frequency", "v(vout)", "v(vddhv)")
VDD_VECTORS = ("frequency", "v(vout)", "v(vdd)")

# figure stem, sweep, ripple source, frequency in Hz
POINTS = (("hv_1k", "hv", "v(vddhv)", 1e3), ("hv_2meg", "hv", "v(vddhv)", 2e6), ("vdd_1k", "vdd", "v(vdd)", 1e3))

# v(target) is the bench's level parameter itself, so a wider gap means the
# files of another level
TARGET_TOLERANCE = 1e-3


def rejection_db(sweep, source, frequency, what):
    """-20 log10 |v(vout) / source| at frequency, interpolated linearly in log frequency between two points."""
    freq, vout, ripple = sweep["frequency"], sweep["v(vout)"], sweep[source]
    if not len(freq) == len(vout) == len(ripple):
        raise RunError(f"{what}: {len(freq)} frequencies for {len(vout)} points of v(vout) "
                       f"and {len(ripple)} of {source}")
    for f, value in zip(freq, ripple):
        if value == 0:
            raise RunError(f"{what}: {source} is 0 at {complex(f).real:.6g} Hz, so the bench drives no ripple there")
    try:
        logs, ratios = band(freq, [out / value for out, value in zip(vout, ripple)], f"v(vout) / {source}")
    except LoopError as error:
        raise RunError(f"{what}: {error}") from None

    target = math.log(frequency)
    if not logs[0] <= target <= logs[-1]:
        raise RunError(f"{what}: {frequency:.6g} Hz lies outside the sweep from {math.exp(logs[0]):.6g} Hz "
                       f"to {math.exp(logs[-1]):.6g} Hz")
    k = min(bisect.bisect_right(logs, target) - 1, len(logs) - 2)
    fraction = (target - logs[k]) / (logs[k + 1] - logs[k])
    below, above = (-20 * math.log10(abs(ratio)) for ratio in ratios[k:k + 2])
    return below + (above - below) * fraction


def measure(runs):
    """{figure: value} from {level name: (op, hv, vdd vectors)}; raises RunError when a level is not valid."""
    result = {}
    worst = {stem: [] for stem, _, _, _ in POINTS}
    for name, level in LEVELS:
        op, hv, vdd = runs[name]
        what = f"the operating point at VOUT = {level} V"
        check_operating_point(op, what)
        target = op["v(target)"][0]
        if abs(target - level) > TARGET_TOLERANCE:
            raise RunError(f"{what}: v(target) is {target:.6g} V, so the files belong to another level")

        sweeps = {"hv": hv, "vdd": vdd}
        for stem, sweep, source, frequency in POINTS:
            value = rejection_db(sweeps[sweep], source, frequency, f"VOUT = {level} V, ripple on {source}")
            result[f"{stem}_{name}_db"] = value
            worst[stem].append(value)
    for stem, values in worst.items():
        result[f"{stem}_db"] = min(values)
    return result


def load(folder):
    """{level name: (op vectors, VDDHV sweep, VDD sweep)} of a ripple bench run."""
    return {level: (read_run(folder, f"psrr_op_{level}.raw", ("real",), OP_VECTORS),
                    read_run(folder, f"psrr_hv_{level}.raw", ("complex",), HV_VECTORS),
                    read_run(folder, f"psrr_vdd_{level}.raw", ("complex",), VDD_VECTORS))
            for level, _ in LEVELS}


def main(argv=None):
    return run_post("hvamp_psrr", "blocks.hvamp.figures.psrr", argv, load, lambda runs: (measure(runs), []))


if __name__ == "__main__":
    sys.exit(main())
