"""The command of a bench's post script, and the checks that make a run valid before its figures are read.

A post script is run by signoff in the bench's run folder as
`python3 -m MODULE [FOLDER]`, reads the raw files that the deck wrote there
and prints its figures as `name = number` lines.
"""

import math
import os
import sys

from .raw import RawError

# A false solution of a long resistor string lies volts outside the rails or
# away from the level that the input asks for; a sample's offset is under 50 mV.
RAIL_MARGIN = 0.1
LEVEL_TOLERANCE = 0.1

# In a transient a node couples a few hundred millivolts past a rail through
# the Miller capacitors, while a false solution lies volts away.
TRANSIENT_MARGIN = 0.5


class RunError(ValueError):
    """The run gives no valid figures."""


def label(vector):
    """Node name of a voltage vector in upper case: v(vddhv) gives VDDHV."""
    return vector[2:-1].upper() if vector.startswith("v(") and vector.endswith(")") else vector


def check_operating_point(vectors, supply, output, target, what="the operating point"):
    """The output of an operating point after checking every node against 0 V and the supply, and the
    output against its target; supply, output and target name voltage vectors."""
    rail = vectors[supply][0]
    for name, values in vectors.items():
        if not name.startswith("v("):
            continue
        value = values[0]
        if value < -RAIL_MARGIN or value > rail + RAIL_MARGIN:
            raise RunError(f"{what}: {name} = {value:.6g} V, more than {RAIL_MARGIN * 1e3:g} mV outside "
                           f"0 V to {label(supply)} = {rail:.6g} V")
    level, wanted = vectors[output][0], vectors[target][0]
    if abs(level - wanted) > LEVEL_TOLERANCE:
        raise RunError(f"{what}: {label(output)} = {level:.6g} V, more than {LEVEL_TOLERANCE * 1e3:g} mV "
                       f"from its target {wanted:.6g} V")
    return level


def check_transient(vectors, what, supplies, margin=TRANSIENT_MARGIN):
    """Raise RunError at the first node, in file order, that lies more than margin outside 0 V to the
    highest of supplies at some time point, or that is not a finite number there."""
    if not supplies:
        raise ValueError("a transient needs at least one supply to be checked against")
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


def number(value):
    """value to 10 significant digits in Python's float notation; a count as a whole number."""
    if isinstance(value, int):
        return str(value)
    return repr(float(f"{value:.10g}"))


def run_post(name, module, argv, load, figures, invalid=RunError):
    """Exit code of a post script's command `python3 -m MODULE [FOLDER]`.

    FOLDER is $SIGNOFF_DIR by default. load(folder) reads the run's files and
    figures(loaded) returns ({figure: value}, [note]). The figures are printed
    as `name = number` lines and the notes on stderr after name. The exit
    code is 1 when figures raises invalid (the run is not valid) and 2 when a
    file cannot be read.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(f"usage: python3 -m {module} [FOLDER]", file=sys.stderr)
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
