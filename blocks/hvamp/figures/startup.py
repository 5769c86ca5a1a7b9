"""Figures of the hvamp start-up bench, read from the raw files that blocks/hvamp/benches/hvamp_startup.sp writes.

    python3 -m blocks.hvamp.figures.startup [FOLDER]

FOLDER, $SIGNOFF_DIR by default, holds startup_op.raw, the settled operating
point, and startup.raw, the transient from every supply at 0 V. The end of
the VDDHV ramp, the read-out 1 ms later and the start of the VDD collapse are
read from the waveforms. settle_err_mv is the distance of VOUT at the
read-out from its settled value, and the collapse figures describe VOUT from
the start of the collapse to the end of the run. The figures are printed as
`name = number` lines. The exit code is 1 when the run is not valid and 2
when a file cannot be read.
"""

import bisect
import sys

from harlo.figures.post import RunError, run_post
from harlo.figures.raw import read_run

from .operating_point import OP_VECTORS, check_operating_point, check_transient

OP_FILE = "startup_op.raw"
TRAN_FILE = "startup.raw"
TRAN_VECTORS = ("time", "v(vdd)", "v(vddhv)", "v(vout)")

RAMP_FRACTION = 0.999
READ_DELAY = 1e-3
COLLAPSE_FRACTION = 0.99


def check_time(tran):
    """The time scale, after checking that it rises at every point and that every trace has one value per point."""
    time = tran["time"]
    if len(time) < 2:
        raise RunError(f"the start-up transient has {len(time)} time points, fewer than 2")
    for point in range(1, len(time)):
        if time[point] <= time[point - 1]:
            raise RunError(f"the start-up transient's time does not rise at point {point}: "
                           f"{time[point]!r} s after {time[point - 1]!r} s")
    for name, trace in tran.items():
        if len(trace) != len(time):
            raise RunError(f"the start-up transient has {len(trace)} points of {name} for {len(time)} time points")
    return time


def value_at(time, trace, moment):
    """trace at moment, interpolated linearly in time; moment lies within the run."""
    k = min(max(bisect.bisect_right(time, moment) - 1, 0), len(time) - 2)
    fraction = (moment - time[k]) / (time[k + 1] - time[k])
    return trace[k] + (trace[k + 1] - trace[k]) * fraction


def events(tran):
    """(ramp end, read-out, collapse start) in seconds, read from v(vddhv) and v(vdd)."""
    time, vddhv, vdd = tran["time"], tran["v(vddhv)"], tran["v(vdd)"]

    # ramp end
    peak = max(vddhv)
    if peak <= 0:
        raise RunError(f"VDDHV never rises: its largest value is {peak:.6g} V")
    level = RAMP_FRACTION * peak
    k = next(point for point, value in enumerate(vddhv) if value >= level)
    if k == 0:
        ramp_end = time[0]
    else:
        ramp_end = time[k - 1] + (time[k] - time[k - 1]) * (level - vddhv[k - 1]) / (vddhv[k] - vddhv[k - 1])

    readout = ramp_end + READ_DELAY
    if readout > time[-1]:
        raise RunError(f"the read-out at {readout:.6g} s, 1 ms after the ramp's end at {ramp_end:.6g} s, "
                       f"lies after the end of the run at {time[-1]:.6g} s")

    # collapse start
    reference = value_at(time, vdd, ramp_end)
    if reference <= 0:
        raise RunError(f"VDD is {reference:.6g} V at the ramp's end at {ramp_end:.6g} s, so no collapse can be read")
    level = COLLAPSE_FRACTION * reference
    k = next((point for point, moment in enumerate(time) if moment > ramp_end and vdd[point] < level), None)
    if k is None:
        raise RunError(f"VDD never falls below {level:.6g} V after the ramp's end at {ramp_end:.6g} s: "
                       f"the run holds no collapse")
    start, before = (time[k - 1], vdd[k - 1]) if time[k - 1] >= ramp_end else (ramp_end, reference)
    collapse = start + (time[k] - start) * (before - level) / (before - vdd[k])
    if readout >= collapse:
        raise RunError(f"the read-out at {readout:.6g} s, 1 ms after the ramp's end at {ramp_end:.6g} s, "
                       f"lies after the collapse starts at {collapse:.6g} s")
    return ramp_end, readout, collapse


def measure(op, tran):
    """{figure: value} of a start-up run; raises RunError when the run is not valid."""
    settled = check_operating_point(op, "the settled operating point")
    time = check_time(tran)
    # VDD is up before VDDHV, so the bound is the higher supply
    check_transient(tran, "the start-up transient", supplies=("v(vdd)", "v(vddhv)"))
    ramp_end, readout, collapse = events(tran)
    vout = tran["v(vout)"]

    # ramp and read-out
    read = value_at(time, vout, readout)
    ramp_max = max([read] + [value for moment, value in zip(time, vout) if moment < readout])

    # collapse
    pre = value_at(time, vout, collapse)
    after = [pre] + [value for moment, value in zip(time, vout) if moment > collapse]

    return {"vout_op_v": settled, "ramp_end_us": ramp_end * 1e6, "collapse_us": collapse * 1e6,
            "settle_err_mv": abs(read - settled) * 1e3, "vout_ramp_max_v": ramp_max,
            "vout_collapse_max_v": max(after), "vout_collapse_min_v": min(after),
            "collapse_excursion_v": max(abs(value - pre) for value in after)}


def load(folder):
    """(settled op vectors, transient vectors) of a start-up bench run."""
    return (read_run(folder, OP_FILE, ("real",), OP_VECTORS), read_run(folder, TRAN_FILE, ("real",), TRAN_VECTORS))


def main(argv=None):
    return run_post("hvamp_startup", "blocks.hvamp.figures.startup", argv, load, lambda run: (measure(*run), []))


if __name__ == "__main__":
    sys.exit(main())
