"""Figures of the hvamp step bench, read from the raw files that blocks/hvamp/benches/hvamp_step.sp writes.

    python3 -m blocks.hvamp.figures.step [FOLDER]

FOLDER, $SIGNOFF_DIR by default, holds step_op.raw and step.raw. Each edge
of v(vin) is measured over its window, from its start to the start of the
next edge or the end of the run. The initial value is VOUT at the edge's
start and the final value the mean of VOUT over the last 5% of the window,
and VOUT must move by 11 times the VIN step within 20%. The large steps
between VOUT = 0.5 V and 9.0 V give the slew rate between 20% and 80% of
the step, the settling time into +-28.6 mV (one DAC code at the output) and
the overshoot. The one-code steps at 0.5, 4.75 and 9.0 V give the 10% to 90%
rise time and the overshoot, and each must stay within 2% of its step from
its final value over the last 20% of its window. rise_small_us,
overshoot_pct and settle_us are the largest and slew_v_per_us the smallest
of their set. Every saved node must stay between -0.5 V and VDDHV + 0.5 V
throughout. The figures are printed as `name = number` lines. The exit code
is 1 when the run is not valid and 2 when a file cannot be read.
"""

import sys

from harlo.figures.post import RunError, run_post
from harlo.figures.raw import read_run
from harlo.figures.step import (StepError, check_held, final_value, find_edges, overshoot, rise_time, settling_time,
                                slew_rate, value_at, windows)

from .ac import LEVELS
from .operating_point import OP_VECTORS, check_operating_point, check_transient

OP_FILE = "step_op.raw"
STEP_FILE = "step.raw"
TIME = "time"
VIN = "v(vin)"
VOUT = "v(vout)"
VDDHV = "v(vddhv)"
STEP_VECTORS = (TIME, VIN, VOUT, "v(fb)", VDDHV, "v(xdut.x)", "v(xdut.n16)", "v(xdut.n2)", "v(xdut.m1)",
                "v(xdut.m2)", "v(xdut.p1)", "v(xdut.vmid)")

GAIN = 11.0
LARGE_STEPS = {"up": (0.5, 9.0), "down": (9.0, 0.5)}
CODE = 2.6e-3
CODE_TOLERANCE = 0.2
LEVEL_TOLERANCE = 0.2
BAND = GAIN * CODE
HOLD = 0.02
SETTLE_TAIL = 0.2

# The pwl input is exactly flat between its corners, and the shortest time
# steps inside a 10 ns edge move it by about 1 uV.
FLAT_TOLERANCE = 10e-6
FLAT_TIME = 1e-6

# VOUT must follow 11 times the VIN step within this fraction, so that a
# dead or clipped output gives no figures.
STEP_TOLERANCE = 0.2

MICRO = 1e6


def nearest_level(vin):
    """(name, level) of the one-code level nearest to GAIN * vin, None when none lies within LEVEL_TOLERANCE."""
    name, level = min(LEVELS, key=lambda entry: abs(GAIN * vin - entry[1]))
    return (name, level) if abs(GAIN * vin - level) <= LEVEL_TOLERANCE else None


def near(vin, level):
    return abs(GAIN * vin - level) <= LEVEL_TOLERANCE


def classify(time, edges):
    """{step name: (edge, start, stop)} of the steps to measure: up, down, low, mid and high.

    A one-code step changes VIN by CODE within CODE_TOLERANCE of it, and its
    level is the nearest of LEVELS to GAIN * VIN before the edge. A large step
    goes between VIN near 0.5/GAIN and near 9.0/GAIN. Every other edge is a
    move. The run must hold each step exactly once.
    """
    found = {name: [] for name in (*LARGE_STEPS, *(name for name, _ in LEVELS))}
    for edge, (start, stop) in zip(edges, windows(time, edges)):
        if abs(abs(edge.change) / CODE - 1) <= CODE_TOLERANCE:
            nearest = nearest_level(edge.before)
            if nearest is None:
                raise RunError(f"the one-code step at {start * MICRO:.6g} us starts from VOUT = "
                               f"{GAIN * edge.before:.6g} V, more than {LEVEL_TOLERANCE * 1e3:g} mV from "
                               f"each of {', '.join(f'{level:g}' for _, level in LEVELS)} V")
            found[nearest[0]].append((edge, start, stop))
        else:
            for name, (low, high) in LARGE_STEPS.items():
                if near(edge.before, low) and near(edge.after, high):
                    found[name].append((edge, start, stop))

    for name, level in LEVELS:
        if len(found[name]) != 1:
            raise RunError(f"VIN holds {len(found[name])} one-code steps at VOUT = {level:g} V where "
                           f"exactly one is needed")
    for name, (low, high) in LARGE_STEPS.items():
        if len(found[name]) != 1:
            raise RunError(f"VIN holds {len(found[name])} large steps from VOUT = {low:g} V to {high:g} V "
                           f"where exactly one is needed")
    return {name: steps[0] for name, steps in found.items()}


def settled_values(time, vout, edge, start, stop, what):
    """(initial, final) VOUT of a step after checking that VOUT follows GAIN times the VIN step."""
    initial = value_at(time, vout, start)
    final = final_value(time, vout, start, stop)
    wanted = GAIN * edge.change
    if abs((final - initial) / wanted - 1) > STEP_TOLERANCE:
        raise RunError(f"{what}: VOUT moves by {(final - initial) * 1e3:.6g} mV where {GAIN:g} times the "
                       f"VIN step is {wanted * 1e3:.6g} mV")
    return initial, final


def one_code(time, vout, edge, start, stop, what):
    """(rise time in us, overshoot in percent) of a one-code step."""
    initial, final = settled_values(time, vout, edge, start, stop, what)
    check_held(time, vout, start, stop, final, HOLD * abs(final - initial), SETTLE_TAIL)
    return (rise_time(time, vout, start, stop, initial, final) * MICRO,
            overshoot(time, vout, start, stop, initial, final))


def large(time, vout, edge, start, stop, what):
    """(slew rate in V/us, settling time in us, overshoot in percent) of a large step."""
    initial, final = settled_values(time, vout, edge, start, stop, what)
    return (slew_rate(time, vout, start, stop, initial, final) / MICRO,
            settling_time(time, vout, start, stop, final, BAND, SETTLE_TAIL) * MICRO,
            overshoot(time, vout, start, stop, initial, final))


def measure(op, tran):
    """{figure: value} from the vectors of step_op.raw and step.raw; raises RunError when the run is not valid."""
    missing = [name for name in OP_VECTORS if name not in op] + [name for name in STEP_VECTORS if name not in tran]
    if missing:
        raise RunError(f"the run has no vector {', '.join(missing)}")
    check_operating_point(op, "the operating point before the step")
    check_transient(tran, "the step transient")
    time, vout = tran[TIME], tran[VOUT]
    try:
        steps = classify(time, find_edges(time, tran[VIN], FLAT_TOLERANCE, FLAT_TIME))
    except StepError as error:
        raise RunError(f"v(vin): {error}") from None

    # in time order, so that the first step to fail is the one named
    measured = {}
    for name, (edge, start, stop) in sorted(steps.items(), key=lambda item: item[1][1]):
        if name in LARGE_STEPS:
            low, high = LARGE_STEPS[name]
            what = f"the large step from VOUT = {low:g} V to {high:g} V ({start * MICRO:.6g} us)"
            function = large
        else:
            what = f"the one-code step at VOUT = {dict(LEVELS)[name]:g} V ({start * MICRO:.6g} us)"
            function = one_code
        try:
            measured[name] = function(time, vout, edge, start, stop, what)
        except StepError as error:
            raise RunError(f"{what}: {error}") from None

    rises = {name: measured[name][0] for name, _ in LEVELS}
    overshoots = {name: measured[name][1] for name, _ in LEVELS}
    result = {f"rise_small_{name}_us": rise for name, rise in rises.items()}
    result["rise_small_us"] = max(rises.values())
    result.update({f"overshoot_{name}_pct": peak for name, peak in overshoots.items()})
    result["overshoot_pct"] = max(overshoots.values())

    (slew_up, settle_up, peak_up), (slew_down, settle_down, peak_down) = measured["up"], measured["down"]
    result.update({"slew_up_v_per_us": slew_up, "slew_down_v_per_us": slew_down,
                   "slew_v_per_us": min(slew_up, slew_down),
                   "settle_up_us": settle_up, "settle_down_us": settle_down, "settle_us": max(settle_up, settle_down),
                   "overshoot_up_pct": peak_up, "overshoot_down_pct": peak_down})
    return result


def load(folder):
    """(op vectors, transient vectors) of a step bench run."""
    return (read_run(folder, OP_FILE, ("real",), OP_VECTORS), read_run(folder, STEP_FILE, ("real",), STEP_VECTORS))


def main(argv=None):
    return run_post("hvamp_step", "blocks.hvamp.figures.step", argv, load, lambda run: (measure(*run), []))


if __name__ == "__main__":
    sys.exit(main())
