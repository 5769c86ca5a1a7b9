"""Figures of the hvamp loop bench, read from the raw files that blocks/hvamp/benches/hvamp_loop.sp writes.

    python3 -m blocks.hvamp.figures.loop [FOLDER]

FOLDER, $SIGNOFF_DIR by default, holds op.raw and loop.raw. The figures are
printed as `name = number` lines. The exit code is 1 when the run is not
valid and 2 when a file cannot be read.
"""

import sys

from harlo.figures.loop import LoopError, margins, tian_loop_gain
from harlo.figures.post import RunError, run_post
from harlo.figures.raw import read_run

from .operating_point import OP_VECTORS, check_operating_point

OP_FILE = "op.raw"
LOOP_FILE = "loop.raw"
FREQUENCY = "frequency"
LOOP_VECTORS = ("v(fb_v)", "v(inn_v)", "i(probe_i)")


def measure(op, loop):
    """({figure: value}, notes) of a run; raises RunError when the run is not valid."""
    vout = check_operating_point(op)
    try:
        gain = tian_loop_gain(*(loop[name] for name in LOOP_VECTORS))
        result = margins(loop[FREQUENCY], gain)
    except LoopError as error:
        raise RunError(str(error)) from None

    figures = {"pm_deg": result["pm_deg"], "ugf_hz": result["ugf_hz"], "vout_op": vout,
               "crossings": result["crossings"]}
    notes = []
    if result["gm_db"] is None:
        notes.append("the phase never falls through -180 deg in the band: no gm_db")
    else:
        figures["gm_db"] = result["gm_db"]
        figures["phase_crossover_hz"] = result["phase_crossover_hz"]
    return figures, notes


def load(folder):
    """(op vectors, loop vectors) of a loop bench run."""
    return (read_run(folder, OP_FILE, ("real",), OP_VECTORS),
            read_run(folder, LOOP_FILE, ("complex",), (FREQUENCY,) + LOOP_VECTORS))


def main(argv=None):
    return run_post("hvamp_loop", "blocks.hvamp.figures.loop", argv, load, lambda run: measure(*run))


if __name__ == "__main__":
    sys.exit(main())
