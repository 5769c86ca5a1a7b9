"""Figures of the hvamp dc bench, read from the ngspice raw file that blocks/hvamp/benches/hvamp_dc.sp writes.

    python3 -m blocks.hvamp.figures.dc [FOLDER]

FOLDER, $SIGNOFF_DIR by default, is the bench's run folder holding dc.raw.
The figures are printed as `name = number` lines. The exit code is 1 when
the run is not valid and 2 when dc.raw cannot be read.
"""

import bisect
import sys

from harlo.figures.post import RunError, run_post
from harlo.figures.raw import RawError, read_run

RAW_FILE = "dc.raw"

TIME = "time"
VIN = "v(vin)"
VOUT = "v(vout)"
VDDHV = "v(vddhv)"
IDDHV = "i(vddhv)"
IREF = "i(@m.xdut.xmp1r.msky130_fd_pr__pfet_g5v0d10v5[id])"
REQUIRED = (TIME, VIN, VOUT, VDDHV, IDDHV, IREF)

DAC_STEP = 2.6e-3
DAC_CODES = 347
GRID = [code * DAC_STEP for code in range(DAC_CODES)]
WINDOW = 16

GAIN = 11.0
GAIN_LOW = 10.89
GAIN_HIGH = 11.11
VOUT_LOW = 0.5
VOUT_HIGH = 9.0
VOUT_MID = 4.75
VIN_TOP = 0.830
VIN_MID = 0.4316

# While VIN stays at 0 V the loop has no phase margin at ss_cold and
# res_high_cap_low_cold, so VOUT oscillates at its floor for as long as VIN
# is held there and the string taps can swing below ground through the
# Miller capacitors. A false solution of the string lies volts outside the rails.
RAIL_MARGIN = 0.1
HYSTERESIS_LIMIT = 10e-3

# A ramp that ends this close to either end of the DAC range covers it, so
# that a last time point a rounding error short of a pwl corner does not
# fail the run.
RAMP_SLACK = 1e-6


def load(folder):
    """The vectors of FOLDER/dc.raw; every vector that the figures need must be there."""
    return read_run(folder, RAW_FILE, ("real",), REQUIRED)


def rail_violation(vectors):
    """(node, value, time, VDDHV) of the node furthest outside 0 V to VDDHV, or None when all lie within RAIL_MARGIN."""
    worst, found = RAIL_MARGIN, None
    time, rail = vectors[TIME], vectors[VDDHV]
    for name, trace in vectors.items():
        if not name.startswith("v("):
            continue
        for value, top, moment in zip(trace, rail, time):
            excess = max(-value, value - top)
            if excess > worst:
                worst, found = excess, (name, value, moment, top)
    return found


def monotonic_runs(vin):
    """(first, last, direction) of each maximal run of points over which VIN only rises or only falls.

    A hold inside a run stays in it; a hold at a turn belongs to neither run,
    so each run starts at the end of the hold before it.
    """
    runs, first, last, direction = [], 0, 0, 0
    for point in range(1, len(vin)):
        step = vin[point] - vin[point - 1]
        if step == 0:
            continue
        sign = 1 if step > 0 else -1
        if sign != direction:
            if direction:
                runs.append((first, last, direction))
            first, direction = point - 1, sign
        last = point
    if direction:
        runs.append((first, last, direction))
    return runs


def ramps(vin):
    """Point indices of the last rising and of the last falling run of VIN, each in rising VIN order."""
    runs = monotonic_runs(vin)
    picked = []
    for direction, word in ((1, "rising"), (-1, "falling")):
        found = [run for run in runs if run[2] == direction]
        if not found:
            raise RunError(f"VIN has no {word} ramp")
        first, last, _ = found[-1]
        indices = list(range(first, last + 1)) if direction > 0 else list(range(last, first - 1, -1))
        low, high = vin[indices[0]], vin[indices[-1]]
        if low > GRID[0] + RAMP_SLACK or high < GRID[-1] - RAMP_SLACK:
            raise RunError(f"the last {word} ramp of VIN covers {low:.4f} V to {high:.4f} V, "
                           f"not the DAC range {GRID[0]:.4f} V to {GRID[-1]:.4f} V")
        picked.append(indices)
    return picked


def on_grid(vin, indices):
    """(point a, point b, fraction) for each DAC code: where its VIN lies between two points of a ramp."""
    ramp = [vin[index] for index in indices]
    spots, step = [], 0
    for code in GRID:
        code = min(max(code, ramp[0]), ramp[-1])
        while ramp[step + 1] < code:
            step += 1
        fraction = (code - ramp[step]) / (ramp[step + 1] - ramp[step])
        spots.append((indices[step], indices[step + 1], fraction))
    return spots


def sample(trace, spots):
    return [trace[a] + (trace[b] - trace[a]) * fraction for a, b, fraction in spots]


def grid_traces(vectors):
    """VOUT, VDDHV current and reference current per DAC code averaged over both ramps, and VOUT's hysteresis.

    The hysteresis is taken over the codes where both ramps lie inside VOUT_LOW
    to VOUT_HIGH. At the first DAC codes the loop has no phase margin at
    ss_cold and res_high_cap_low_cold and VOUT oscillates, so the two ramps
    do not agree there.
    """
    rising, falling = (on_grid(vectors[VIN], ramp) for ramp in ramps(vectors[VIN]))
    ramp_pairs = [(sample(vectors[name], rising), sample(vectors[name], falling)) for name in (VOUT, IDDHV, IREF)]
    inside = [(a, b) for a, b in zip(*ramp_pairs[0])
              if VOUT_LOW <= a <= VOUT_HIGH and VOUT_LOW <= b <= VOUT_HIGH]
    if not inside:
        raise RunError(f"no DAC code puts both ramps inside VOUT = {VOUT_LOW} V to {VOUT_HIGH} V")
    hysteresis = max(abs(a - b) for a, b in inside)
    averaged = [[(a + b) / 2 for a, b in zip(up, down)] for up, down in ramp_pairs]
    return averaged, hysteresis


def interpolate(xs, ys, x):
    """ys at x, linear between points of rising xs, or None outside them."""
    if not xs[0] <= x <= xs[-1]:
        return None
    k = min(bisect.bisect_right(xs, x) - 1, len(xs) - 2)
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def window_gains(vin, vout):
    return [(vout[k + WINDOW] - vout[k]) / (vin[k + WINDOW] - vin[k]) for k in range(len(vin) - WINDOW)]


def linear_range(vout, gains):
    """((vout_min, vout_max), None) over the windows next to mid-range with their gain in range, or (None, why not).

    Of the windows whose ends span VOUT_MID the one centred closest on it is
    the mid-range window.
    """
    around = [k for k in range(len(gains))
              if min(vout[k], vout[k + WINDOW]) <= VOUT_MID <= max(vout[k], vout[k + WINDOW])]
    if not around:
        return None, f"no window spans VOUT = {VOUT_MID} V: no vout_min, vout_max"
    mid = min(around, key=lambda k: abs((vout[k] + vout[k + WINDOW]) / 2 - VOUT_MID))
    if not GAIN_LOW <= gains[mid] <= GAIN_HIGH:
        return None, (f"the window at VOUT = {VOUT_MID} V has gain {gains[mid]:.6f}, outside "
                      f"{GAIN_LOW} to {GAIN_HIGH}: no vout_min, vout_max")

    low = high = mid
    while low > 0 and GAIN_LOW <= gains[low - 1] <= GAIN_HIGH:
        low -= 1
    while high < len(gains) - 1 and GAIN_LOW <= gains[high + 1] <= GAIN_HIGH:
        high += 1
    return (vout[low], vout[high + WINDOW]), None


def figures(vin, vout, iddhv, iref):
    """({figure: value}, [why a figure is missing]) from lists per DAC code in rising VIN order.

    iddhv is the current that VDDHV delivers, positive; iref has either sign.
    """
    if not len(vin) == len(vout) == len(iddhv) == len(iref):
        raise ValueError("vin, vout, iddhv and iref differ in length")
    if len(vin) <= WINDOW:
        raise ValueError(f"{len(vin)} points are too few for a window of {WINDOW} steps")
    if any(b <= a for a, b in zip(vin, vin[1:])):
        raise ValueError("vin does not rise from point to point")
    result, notes = {}, []

    # gain over the output span
    gains = window_gains(vin, vout)
    inside = [gain for k, gain in enumerate(gains)
              if VOUT_LOW <= vout[k] <= VOUT_HIGH and VOUT_LOW <= vout[k + WINDOW] <= VOUT_HIGH]
    if inside:
        result["gain_min"] = min(inside)
        result["gain_max"] = max(inside)
    else:
        notes.append(f"no window of {WINDOW} steps lies within VOUT = {VOUT_LOW} V to {VOUT_HIGH} V: "
                     "no gain_min, gain_max")

    # linear output range
    span, why = linear_range(vout, gains)
    if span:
        result["vout_min"], result["vout_max"] = span
    else:
        notes.append(why)

    result["iddhv_max_ua"] = max(iddhv) * 1e6

    # output at fixed inputs
    at_mid = interpolate(vin, vout, VOUT_MID / GAIN)
    if at_mid is None:
        notes.append(f"VIN = {VOUT_MID / GAIN:.6f} V lies outside the sweep: no offset_out_mv")
    else:
        result["offset_out_mv"] = (at_mid - VOUT_MID) * 1e3
    at_top = interpolate(vin, vout, VIN_TOP)
    if at_top is None:
        notes.append(f"VIN = {VIN_TOP} V lies outside the sweep: no vout_top")
    else:
        result["vout_top"] = at_top

    # reference current
    mid = min(range(len(vin)), key=lambda k: abs(vin[k] - VIN_MID))
    if iref[mid]:
        result["iref_dev_pct"] = max(abs(current - iref[mid]) for current in iref) / abs(iref[mid]) * 100
    else:
        notes.append(f"the reference current is 0 at VIN = {vin[mid]:.4f} V: no iref_dev_pct")
    result["iref_ua"] = abs(iref[mid]) * 1e6
    return result, notes


def measure(vectors):
    """({figure: value}, notes) of a run; raises RunError when the run is not valid."""
    violation = rail_violation(vectors)
    if violation:
        node, value, moment, top = violation
        raise RunError(f"{node} = {value:.6g} V at {moment * 1e3:.4f} ms with VDDHV = {top:.6g} V, "
                       f"more than {RAIL_MARGIN * 1e3:g} mV outside 0 V to VDDHV")

    (vout, iddhv, iref), hysteresis = grid_traces(vectors)
    if hysteresis > HYSTERESIS_LIMIT:
        raise RunError(f"VOUT differs by {hysteresis * 1e3:.3f} mV between the rising and the falling ramp, "
                       f"more than {HYSTERESIS_LIMIT * 1e3:g} mV: the ramp is too fast or the circuit is bistable")

    result, notes = figures(GRID, vout, [-current for current in iddhv], iref)
    result["hyst_mv"] = hysteresis * 1e3
    return result, notes


def main(argv=None):
    return run_post("hvamp_dc", "blocks.hvamp.figures.dc", argv, load, measure)


if __name__ == "__main__":
    sys.exit(main())
