"""Step-response figures of a sampled waveform: input edges, rise time, slew rate, settling and overshoot.

Every function takes time in seconds and the waveform as lists or numpy
arrays of the same length, time strictly rising, and raises StepError when
the figure cannot be taken. A window is the span from an edge's start to
the next edge's start, or to the end of the run.
"""

from typing import NamedTuple

import numpy as np


class StepError(ValueError):
    """The waveform gives no figure."""


class Edge(NamedTuple):
    """One change of the input between two flat stretches.

    first is the last sample of the flat stretch before the change and last
    the first sample of the flat stretch after it. before and after are the
    medians of the input over those two flat stretches.
    """
    first: int
    last: int
    before: float
    after: float

    @property
    def change(self):
        return self.after - self.before


def waveform(time, values, what="the waveform"):
    """(time, values) as float arrays after checking lengths, finite values and rising time."""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise StepError(f"{what} or its time holds an entry that is not a number") from None
    if time.ndim != 1 or values.ndim != 1:
        raise StepError(f"{what} and its time must be flat sequences")
    if len(time) != len(values):
        raise StepError(f"{what} has {len(values)} points for {len(time)} time points")
    if len(time) < 2:
        raise StepError(f"{what} has {len(time)} points, fewer than 2")
    for name, trace in (("time", time), (what, values)):
        bad = np.flatnonzero(~np.isfinite(trace))
        if bad.size:
            raise StepError(f"{name} is {trace[bad[0]]} at point {bad[0]}")
    falls = np.flatnonzero(np.diff(time) <= 0)
    if falls.size:
        point = falls[0] + 1
        raise StepError(f"time does not rise at point {point}: {time[point]!r} s after {time[point - 1]!r} s")
    return time, values


def microseconds(moment):
    return f"{moment * 1e6:.6g} us"


def find_edges(time, vin, tolerance, shortest):
    """The edges of a piecewise-flat input, in time order.

    A flat stretch is a run of samples that all lie within tolerance of its
    first sample and that lasts at least shortest seconds. Every change of the
    input between two flat stretches is one edge. The input must be flat at
    the start and at the end of the run.
    """
    time, vin = waveform(time, vin, "the input")
    flats = []
    start, count = 0, len(vin)
    while start < count:
        stop = start
        while stop + 1 < count and abs(vin[stop + 1] - vin[start]) <= tolerance:
            stop += 1
        if time[stop] - time[start] >= shortest:
            flats.append((start, stop))
            start = stop + 1
        else:
            start += 1

    if not flats:
        raise StepError(f"the input is never flat within {tolerance:g} V for {microseconds(shortest)}")
    if flats[0][0] != 0:
        raise StepError(f"the input is not flat at the start of the run: it first settles at "
                        f"{microseconds(time[flats[0][0]])}")
    if flats[-1][1] != count - 1:
        raise StepError(f"the input is still changing at the end of the run: its last flat stretch ends at "
                        f"{microseconds(time[flats[-1][1]])}")
    levels = [float(np.median(vin[start:stop + 1])) for start, stop in flats]
    return [Edge(int(flats[k][1]), int(flats[k + 1][0]), levels[k], levels[k + 1]) for k in range(len(flats) - 1)]


def windows(time, edges):
    """(start, stop) in seconds of each edge's window."""
    time = np.asarray(time, dtype=float)
    starts = [float(time[edge.first]) for edge in edges]
    return list(zip(starts, starts[1:] + [float(time[-1])]))


def span(time, values, start, stop):
    """(time, values) of the samples from start to stop, the two ends interpolated when they fall between samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise StepError(f"the window {microseconds(start)} to {microseconds(stop)} does not lie within the run, "
                        f"{microseconds(time[0])} to {microseconds(time[-1])}")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def value_at(time, values, moment):
    """The waveform at moment, interpolated linearly between samples."""
    time, values = waveform(time, values)
    if not time[0] <= moment <= time[-1]:
        raise StepError(f"{microseconds(moment)} lies outside the run, {microseconds(time[0])} "
                        f"to {microseconds(time[-1])}")
    return float(np.interp(moment, time, values))


def final_value(time, values, start, stop, fraction=0.05):
    """Time-weighted mean of the waveform over the last fraction of the window from start to stop."""
    time, values = waveform(time, values)
    times, trace = span(time, values, stop - fraction * (stop - start), stop)
    area = np.sum((trace[1:] + trace[:-1]) * np.diff(times)) / 2
    return float(area / (times[-1] - times[0]))


def crossing(time, values, level, start, stop, rising):
    """The first moment after start at which the waveform reaches level going up (rising) or down.

    The moment is interpolated linearly between the two samples around it;
    StepError when the waveform does not reach level before stop.
    """
    time, values = waveform(time, values)
    times, trace = span(time, values, start, stop)
    sign = 1.0 if rising else -1.0
    reached = np.flatnonzero(sign * (trace - level) >= 0)
    if not reached.size:
        raise StepError(f"the waveform never reaches {level:.6g} V between {microseconds(start)} "
                        f"and {microseconds(stop)}")
    k = reached[0]
    if k == 0:
        return float(times[0])
    fraction = (level - trace[k - 1]) / (trace[k] - trace[k - 1])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]))


def step_size(initial, final):
    step = final - initial
    if step == 0:
        raise StepError(f"the waveform does not move: its initial and final values are both {initial:.6g} V")
    return step


def rise_time(time, values, start, stop, initial, final, low=0.1, high=0.9):
    """Time from the first crossing of initial + low * step to the first crossing of initial + high * step.

    step is final - initial, both crossings are searched from start on and
    taken in the step's direction, so a fall has a rise time too.
    """
    step = step_size(initial, final)
    rising = step > 0
    early = crossing(time, values, initial + low * step, start, stop, rising)
    late = crossing(time, values, initial + high * step, start, stop, rising)
    return late - early


def slew_rate(time, values, start, stop, initial, final):
    """0.6 * |step| / (t80 - t20) in V/s, t20 and t80 the first crossings of 20% and 80% of the step."""
    step = step_size(initial, final)
    return 0.6 * abs(step) / rise_time(time, values, start, stop, initial, final, 0.2, 0.8)


def settling_time(time, values, start, stop, final, band, tail=0.2):
    """Time from start until the waveform last lies outside final +- band.

    The moment it enters the band for the last time is interpolated between
    samples. A step that has not settled raises StepError: when that moment
    lies in the last tail of the window, when the waveform moves by more than
    band (highest less lowest) over the last tail, or when the waveform
    never leaves the band at all.
    """
    time, values = waveform(time, values)
    times, trace = span(time, values, start, stop)
    tail_start = stop - tail * (stop - start)

    _, ending = span(time, values, tail_start, stop)
    movement = float(ending.max() - ending.min())
    if movement > band:
        raise StepError(f"the waveform still moves by {movement:.6g} V over the last {tail:.0%} of the window "
                        f"from {microseconds(tail_start)}, more than the band of {band:.6g} V")

    outside = np.flatnonzero(np.abs(trace - final) > band)
    if not outside.size:
        raise StepError(f"the waveform never leaves {final:.6g} +- {band:.6g} V, so there is no step to settle")
    k = outside[-1]
    if k == len(trace) - 1:
        raise StepError(f"the waveform is still outside {final:.6g} +- {band:.6g} V at the end of the window, "
                        f"{microseconds(stop)}")
    edge = final + np.copysign(band, trace[k] - final)
    fraction = (edge - trace[k]) / (trace[k + 1] - trace[k])
    moment = float(times[k] + fraction * (times[k + 1] - times[k]))
    if moment > tail_start:
        raise StepError(f"the waveform last enters {final:.6g} +- {band:.6g} V at {microseconds(moment)}, "
                        f"within the last {tail:.0%} of the window")
    return moment - start


def check_held(time, values, start, stop, final, tolerance, tail=0.2):
    """StepError unless the waveform stays within final +- tolerance over the last tail of the window."""
    time, values = waveform(time, values)
    tail_start = stop - tail * (stop - start)
    times, trace = span(time, values, tail_start, stop)
    k = int(np.argmax(np.abs(trace - final)))
    if abs(trace[k] - final) > tolerance:
        raise StepError(f"the waveform is {trace[k]:.6g} V at {microseconds(times[k])}, more than {tolerance:.6g} V "
                        f"from its final value {final:.6g} V within the last {tail:.0%} of the window")


def overshoot(time, values, start, stop, initial, final):
    """Percent of |step| by which the waveform passes final in the step's direction; 0 when it never does."""
    time, values = waveform(time, values)
    step = step_size(initial, final)
    _, trace = span(time, values, start, stop)
    beyond = float(np.max(np.sign(step) * (trace - final)))
    return max(beyond, 0.0) / abs(step) * 100
