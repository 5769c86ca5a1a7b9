"""Figures of the hvamp closed-loop ac bench, read from the raw files that blocks/hvamp/benches/hvamp_ac.sp writes.

    python3 -m blocks.hvamp.figures.ac [FOLDER]

FOLDER, $SIGNOFF_DIR by default, holds ac_op_LEVEL.raw and ac_LEVEL.raw for
the levels low, mid and high. bw_hz is the smallest bandwidth and peaking_db
the largest peaking of the three; each level's figures are printed too. The
exit code is 1 when the run is not valid and 2 when a file cannot be read.
"""

import sys

from harlo.figures.loop import LoopError, closed_loop
from harlo.figures.post import RunError, run_post
from harlo.figures.raw import read_run

from .operating_point import OP_VECTORS, check_operating_point

LEVELS = (("low", 0.5), ("mid", 4.75), ("high", 9.0))
AC_VECTORS = ("frequency", "v(vout)", "v(vin)")

# the closed-loop gain at low frequency, 1 + R3/R4 within 5%
GAIN = 11.0
GAIN_TOLERANCE = 0.05


def level_figures(op, ac, level):
    """(bw_hz, peaking_db, dc_gain) of one level after checking its operating point."""
    check_operating_point(op, f"the operating point at VOUT = {level} V")
    response = [vout / vin for vout, vin in zip(ac["v(vout)"], ac["v(vin)"]) if vin != 0]
    if len(response) != len(ac["v(vin)"]):
        raise RunError(f"VOUT = {level} V: v(vin) is 0 at some frequency, so the bench drives no ac input")
    try:
        result = closed_loop(ac["frequency"], response)
    except LoopError as error:
        raise RunError(f"VOUT = {level} V: {error}") from None
    if abs(result["dc_gain"] / GAIN - 1) > GAIN_TOLERANCE:
        raise RunError(f"VOUT = {level} V: the low-frequency gain is {result['dc_gain']:.6g}, "
                       f"more than {GAIN_TOLERANCE:.0%} from {GAIN:g}")
    return result["bw_hz"], result["peaking_db"], result["dc_gain"]


def measure(runs):
    """{figure: value} from {level name: (op vectors, ac vectors)}; raises RunError when a level is not valid."""
    result = {}
    bandwidths, peaks = [], []
    for name, level in LEVELS:
        op, ac = runs[name]
        bw, peaking, gain = level_figures(op, ac, level)
        result[f"bw_{name}_hz"] = bw
        result[f"peaking_{name}_db"] = peaking
        result[f"gain_{name}"] = gain
        bandwidths.append(bw)
        peaks.append(peaking)
    result["bw_hz"] = min(bandwidths)
    result["peaking_db"] = max(peaks)
    return result


def load(folder):
    """{level name: (op vectors, ac vectors)} of an ac bench run."""
    return {name: (read_run(folder, f"ac_op_{name}.raw", ("real",), OP_VECTORS),
                   read_run(folder, f"ac_{name}.raw", ("complex",), AC_VECTORS))
            for name, _ in LEVELS}


def main(argv=None):
    return run_post("hvamp_ac", "blocks.hvamp.figures.ac", argv, load, lambda runs: (measure(runs), []))


if __name__ == "__main__":
    sys.exit(main())
