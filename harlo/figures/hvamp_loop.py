"""Figures of the hvamp loop bench, read from the raw files that benches/hvamp_loop.sp writes.

    python3 -m harlo.figures.hvamp_loop [FOLDER]

FOLDER, $SIGNOFF_DIR by default, holds op.raw and loop.raw. The figures are
printed as `name = number` lines. The exit code is 1 when the run is not
valid and 2 when a file cannot be read.
"""

import math
import os
import sys

from .loop import LoopError, margins, tian_loop_gain
from .raw import RawError, read_run

OP_FILE = "op.raw"
LOOP_FILE = "loop.raw"
FREQUENCY = "frequency"
LOOP_VECTORS = ("v(fb_v)", "v(inn_v)", "i(probe_i)")
OP_VECTORS = ("v(vout)", "v(target)", "v(vddhv)")

# A false solution of the resistor string lies volts outside the rails or
# away from the level that VIN asks for; a sample's offset is under 50 mV.
RAIL_MARGIN = 0.1
LEVEL_TOLERANCE = 0.1

# In a transient a node couples a few hundred millivolts past a rail through
# the Miller capacitors, while a false solution lies volts away.
TRANSIENT_MARGIN = 0.5


class RunError(ValueError):
    """The run gives no valid figures."""


def check_operating_point(vectors, what="the operating point"):
    """VOUT of an operating point after checking every node against the rails and VOUT against its target."""
    rail = vectors["v(vddhv)"][0]
    for name, values in vectors.items():
        if not name.startswith("v("):
            continue
        value = values[0]
        if value < -RAIL_MARGIN or value > rail + RAIL_MARGIN:
            raise RunError(f"{what}: {name} = {value:.6g} V, more than {RAIL_MARGIN * 1e3:g} mV outside "
                           f"0 V to VDDHV = {rail:.6g} V")
    vout, target = vectors["v(vout)"][0], vectors["v(target)"][0]
    if abs(vout - target) > LEVEL_TOLERANCE:
        raise RunError(f"{what}: VOUT = {vout:.6g} V, more than {LEVEL_TOLERANCE * 1e3:g} mV from its "
                       f"target {target:.6g} V")
    return vout


def check_transient(vectors, what, supplies=("v(vddhv)",), margin=TRANSIENT_MARGIN):
    """Raise RunError at the first node, in file order, that lies more than margin outside 0 V to the
    highest of supplies at some time point, or that is not a finite number there."""
    time = vectors["time"]
    tops = [max(values) for values in zip(*(vectors[supply] for supply in supplies))]
    for name, trace in vectors.items():
        if not name.startswith("v("):
            continue
        if len(trace) != len(time):
            raise RunError(f"{what}: {name} has {len(trace)} points for {len(time)} time points")
        for value, top, moment in zip(trace, tops, time):
            if not math.isfinite(value) or value < -margin or value > top + margin:
                raise RunError(f"{what}: {name} = {value:.6g} V at {moment * 1e6:.6g} us, more than "
                               f"{margin:g} V outside 0 V to {top:.6g} V")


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


def number(value):
    """value to 10 significant digits in Python's float notation; a count as a whole number."""
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.10g}"))


def run_post(name, argv, load, figures, invalid=RunError):
    """Exit code of a post script's command `python3 -m harlo.figures.NAME [FOLDER]`.

    FOLDER is $SIGNOFF_DIR by default. load(folder) reads the run's files and
    figures(loaded) returns ({figure: value}, [note]). The figures are printed
    as `name = number` lines and the notes on stderr. The exit code is 1 when
    figures raises invalid (the run is not valid) and 2 when a file cannot be
    read.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(f"usage: python3 -m harlo.figures.{name} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        loaded = load(folder)
    except RawError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    try:
        result, notes = figures(loaded)
    except invalid as error:
        print(f"{name}: run not valid: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"{name}: {note}", file=sys.stderr)
    for figure, value in result.items():
        print(f"{figure} = {number(value)}")
    return 0


def load(folder):
    """(op vectors, loop vectors) of a loop bench run."""
    return (read_run(folder, OP_FILE, ("real",), OP_VECTORS),
            read_run(folder, LOOP_FILE, ("complex",), (FREQUENCY,) + LOOP_VECTORS))


def main(argv=None):
    return run_post("hvamp_loop", argv, load, lambda run: measure(*run))


if __name__ == "__main__":
    sys.exit(main())
