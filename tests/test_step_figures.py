import math

import numpy as np
import pytest

from harlo.figures.step import (Edge, StepError, check_held, crossing, final_value, find_edges, overshoot, rise_time,
                                settling_time, slew_rate, value_at, waveform, windows)

US = 1e-6
START = 2 * US
STOP = 80 * US


def grid(stop, corners=()):
    """Time points from 0 to stop in uneven steps of at most 100 ns, every corner and 10 ns after it included."""
    steps = np.resize([100e-9, 63e-9, 100e-9, 31e-9], int(stop / 50e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    extra = [t + offset for t in corners for offset in (0.0, 1e-12, 3e-12, 5e-9, 10e-9) if t + offset < stop]
    return np.unique(np.concatenate((time, [stop], extra)))


def first_order(tau):
    return lambda t: np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / tau), 0.0)


def second_order(frequency, zeta):
    """Unit step response of a second-order low pass with natural frequency in Hz and damping zeta below 1."""
    wn = 2 * math.pi * frequency
    wd = wn * math.sqrt(1 - zeta * zeta)
    phase = math.acos(zeta)

    def response(t):
        t = np.maximum(t, 0)
        return 1 - np.exp(-zeta * wn * t) * np.sin(wd * t + phase) / math.sqrt(1 - zeta * zeta)
    return response


def step_wave(response, initial=0.5, final=1.5, start=START, stop=STOP):
    time = grid(stop, [start])
    return time, initial + (final - initial) * response(time - start)


# rise time and slew rate

@pytest.mark.parametrize("initial, final", [(0.5, 1.5), (9.0, 0.5)], ids=["rise", "fall"])
def test_first_order_rise_time(initial, final):
    tau = 1.2 * US
    time, vout = step_wave(first_order(tau), initial, final)
    assert value_at(time, vout, START) == initial
    assert final_value(time, vout, START, STOP) == pytest.approx(final, abs=1e-9)
    assert rise_time(time, vout, START, STOP, initial, final) == pytest.approx(tau * math.log(9), rel=0.01)


def test_first_order_slew_rate():
    tau = 3 * US
    time, vout = step_wave(first_order(tau), 0.5, 9.0)
    assert slew_rate(time, vout, START, STOP, 0.5, 9.0) == pytest.approx(0.6 * 8.5 / (tau * math.log(4)), rel=0.01)


def test_linear_ramp_slew_rate_and_crossing():
    time = grid(10 * US)
    vout = np.clip((time - 1 * US) * 2e6, 0, 4)
    assert slew_rate(time, vout, 0.0, 10 * US, 0.0, 4.0) == pytest.approx(2e6, rel=1e-9)
    assert crossing(time, vout, 1.0, 0.0, 10 * US, True) == pytest.approx(1.5 * US, rel=1e-9)
    with pytest.raises(StepError, match="never reaches 5"):
        crossing(time, vout, 5.0, 0.0, 10 * US, True)
    with pytest.raises(StepError, match="never reaches -1"):
        crossing(time, vout, -1.0, 0.0, 10 * US, False)
    assert crossing(time, vout, 1.0, 0.0, 10 * US, False) == 0.0


def test_first_crossing_is_taken():
    time = grid(10 * US)
    vout = np.interp(time, [0, 1 * US, 2 * US, 3 * US, 4 * US, 10 * US], [0, 1, 0.5, 1, 1, 1])
    assert crossing(time, vout, 0.9, 0.0, 10 * US, True) == pytest.approx(0.9 * US, rel=1e-9)
    assert crossing(time, vout, 0.9, 1.5 * US, 10 * US, True) == pytest.approx(2.8 * US, rel=1e-9)


def test_step_that_does_not_move_has_no_rise_time():
    time = grid(10 * US)
    with pytest.raises(StepError, match="does not move"):
        rise_time(time, np.full(len(time), 0.5), 0.0, 10 * US, 0.5, 0.5)


# overshoot

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
@pytest.mark.parametrize("initial, final", [(0.5, 1.5), (9.0, 0.5)], ids=["rise", "fall"])
def test_second_order_overshoot(zeta, initial, final):
    time, vout = step_wave(second_order(100e3, zeta), initial, final)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    assert overshoot(time, vout, START, STOP, initial, final) == pytest.approx(expected, abs=0.2)


def test_first_order_has_no_overshoot():
    time, vout = step_wave(first_order(1 * US))
    assert overshoot(time, vout, START, STOP, 0.5, 1.5) == 0.0


def test_undershoot_before_the_rise_is_no_overshoot():
    corners = [0, 1 * US, 2 * US, 5 * US, 20 * US]
    time = grid(20 * US, corners)
    vout = np.interp(time, corners, [1.0, 0.8, 1.0, 2.0, 2.0])
    assert overshoot(time, vout, 0.0, 20 * US, 1.0, 2.0) == 0.0
    assert overshoot(time, vout, 0.0, 20 * US, 2.0, 1.0) == pytest.approx(20.0)


# settling

BAND = 28.6e-3


def test_first_order_settling_time():
    tau = 4 * US
    time, vout = step_wave(first_order(tau), 0.5, 9.0, stop=102 * US)
    final = final_value(time, vout, START, 102 * US)
    assert settling_time(time, vout, START, 102 * US, final, BAND) == pytest.approx(tau * math.log(8.5 / BAND),
                                                                                 rel=1e-3)


def test_slow_ramp_never_settles():
    time = grid(STOP)
    vout = 0.5 + (time - START).clip(0) * 0.01e6
    with pytest.raises(StepError, match="still moves"):
        settling_time(time, vout, START, STOP, final_value(time, vout, START, STOP), BAND)


def sustained(amplitude, period=2 * US):
    """A step to 1.0 that rings around 1.0 with a constant amplitude; the last 5% of the window holds whole periods."""
    time = grid(STOP, [START])
    return time, np.where(time > START, 1.0 + amplitude * np.sin(2 * math.pi * (time - START) / period), 0.0)


def test_sustained_oscillation_never_settles():
    time, vout = sustained(0.3)
    with pytest.raises(StepError, match="still moves"):
        settling_time(time, vout, START, STOP, final_value(time, vout, START, STOP), BAND)


# a ring of amplitude A moves by 2A, so 0.45 band settles and 0.55 band does not
@pytest.mark.parametrize("amplitude, passes", [(0.45 * BAND, True), (0.55 * BAND, False)])
def test_ringing_movement_limit(amplitude, passes):
    time, vout = sustained(amplitude)
    final = final_value(time, vout, START, STOP)
    assert final == pytest.approx(1.0, abs=1e-4)
    if passes:
        assert settling_time(time, vout, START, STOP, final, BAND) == pytest.approx(0, abs=1e-8)
    else:
        with pytest.raises(StepError, match="still moves"):
            settling_time(time, vout, START, STOP, final, BAND)


# the tail is the last 20% of the window from START to STOP
@pytest.mark.parametrize("fraction, passes", [(0.79, True), (0.81, False)])
def test_last_entry_in_the_tail_limit(fraction, passes):
    entry = START + fraction * (STOP - START)
    corners = [0, entry - 3e-9, entry]
    time = grid(STOP, corners)
    vout = np.interp(time, corners, [1.0 + 1.5 * BAND, 1.0 + 1.5 * BAND, 1.0])
    if passes:
        assert settling_time(time, vout, START, STOP, 1.0, BAND) == pytest.approx(entry - 2e-9 - START, abs=1e-12)
    else:
        with pytest.raises(StepError):
            settling_time(time, vout, START, STOP, 1.0, BAND)


def test_step_that_never_leaves_the_band_raises():
    time = grid(STOP)
    with pytest.raises(StepError, match="never leaves"):
        settling_time(time, np.full(len(time), 1.0 + 0.5 * BAND), START, STOP, 1.0, BAND)


def test_waveform_outside_at_the_end_raises():
    time = grid(STOP)
    with pytest.raises(StepError, match="still outside"):
        settling_time(time, np.full(len(time), 1.0 + 2 * BAND), START, STOP, 1.0, BAND)


# two excursions out of the band, the larger one first or last
@pytest.mark.parametrize("heights", [(5, 2), (2, 5)], ids=["larger first", "larger last"])
def test_last_excursion_gives_the_settling_time(heights):
    corners = [10 * US, 11 * US, 12 * US, 30 * US, 31 * US, 32 * US]
    time = grid(STOP, corners)
    vout = np.interp(time, [0] + corners + [STOP],
                     [1.0, 1.0, 1 + heights[0] * BAND, 1.0, 1.0, 1 - heights[1] * BAND, 1.0, 1.0])
    expected = 32 * US - 1 / heights[1] * 1 * US - START
    assert settling_time(time, vout, START, STOP, 1.0, BAND) == pytest.approx(expected, rel=1e-9)


# holding within 2% of a one-code step

@pytest.mark.parametrize("deviation, passes", [(0.019, True), (0.021, False)])
@pytest.mark.parametrize("at", [0.81, 0.99], ids=["early in the tail", "late in the tail"])
def test_hold_limit(deviation, passes, at):
    step = 28.6e-3
    moment = START + at * (STOP - START)
    time = grid(STOP, [moment])
    vout = np.where(time == moment, 1.0 + deviation * step, 1.0)
    if passes:
        check_held(time, vout, START, STOP, 1.0, 0.02 * step)
    else:
        with pytest.raises(StepError, match="more than"):
            check_held(time, vout, START, STOP, 1.0, 0.02 * step)


def test_excursion_before_the_tail_is_held():
    moment = START + 0.79 * (STOP - START)
    time = grid(STOP, [moment])
    check_held(time, np.where(time == moment, 2.0, 1.0), START, STOP, 1.0, 1e-3)


def test_final_value_is_time_weighted():
    time = np.array([0.0, 90.0, 95.0, 99.0, 100.0])
    vout = np.array([0.0, 0.0, 1.0, 1.0, 3.0])
    assert final_value(time, vout, 0.0, 100.0) == pytest.approx((4 * 1.0 + 1 * 2.0) / 5)


# edges of the input

LOW, HIGH, CODE = 0.5 / 11, 9.0 / 11, 2.6e-3


def pwl(corners, time):
    times, values = zip(*corners)
    return np.interp(time, times, values)


def test_edges_and_windows():
    corners = [(0, LOW), (20 * US, LOW), (20.01 * US, HIGH), (60 * US, HIGH), (60.01 * US, HIGH + CODE),
               (90 * US, HIGH + CODE)]
    time = grid(90 * US, [t for t, _ in corners])
    edges = find_edges(time, pwl(corners, time), 10e-6, 1 * US)
    assert len(edges) == 2
    assert time[edges[0].first] == 20 * US and time[edges[0].last] == 20.01 * US
    assert edges[0].before == LOW and edges[0].after == HIGH
    assert edges[1].change == pytest.approx(CODE, rel=1e-9)
    # the last flat sample may lie a few picoseconds into the next edge
    assert np.allclose(windows(time, edges), [(20 * US, 60 * US), (60 * US, 90 * US)], rtol=0, atol=1e-11)


def test_edges_of_lists():
    edges = find_edges([0, 1, 2, 3, 3.5, 4, 5, 6], [0, 0, 0, 0, 1, 2, 2, 2], 0.01, 1.5)
    assert edges == [Edge(3, 5, 0.0, 2.0)]


# A flat stretch lasts 1 us within 10 uV, so a pause in the middle of an edge
# splits it in two only when it is long and still enough. The pause holds a
# bump of wobble in its middle third.
@pytest.mark.parametrize("pause, wobble, count", [(0.9, 0, 1), (1.1, 0, 2), (1.1, 9e-6, 2), (1.1, 11e-6, 1)])
def test_flat_stretch_limits(pause, wobble, count):
    a, b = 10.01 * US, (10.01 + pause) * US
    third = (b - a) / 3
    corners = [0, 10 * US, a, a + third, a + third + 1e-9, b - third, b - third + 1e-9, b, b + 10e-9, 30 * US]
    levels = [LOW, LOW, 2 * LOW, 2 * LOW, 2 * LOW + wobble, 2 * LOW + wobble, 2 * LOW, 2 * LOW, 3 * LOW, 3 * LOW]
    time = grid(30 * US, corners)
    vin = pwl(zip(corners, levels), time)
    edges = find_edges(time, vin, 10e-6, 1 * US)
    assert len(edges) == count
    assert edges[0].before == LOW and edges[-1].after == pytest.approx(3 * LOW, abs=1e-12)


@pytest.mark.parametrize("corners, message", [
    ([(0, LOW), (5 * US, HIGH), (30 * US, HIGH)], "not flat at the start"),
    ([(0, LOW), (20 * US, LOW), (30 * US, HIGH)], "still changing at the end"),
    ([(0, LOW), (30 * US, HIGH)], "never flat"),
])
def test_input_that_is_not_flat_raises(corners, message):
    time = grid(30 * US)
    with pytest.raises(StepError, match=message):
        find_edges(time, pwl(corners, time), 10e-6, 1 * US)


# garbled input

@pytest.mark.parametrize("time, values, message", [
    ([0, 1, 2], [0, 1], "2 points for 3"),
    ([0, 1, 2], [0, float("nan"), 1], "is nan at point 1"),
    ([0, 1, 1, 2], [0, 1, 1, 2], "does not rise at point 2"),
    ([0, 2, 1], [0, 1, 2], "does not rise at point 2"),
    ([0, 1, 2], [0, "x", 2], "not a number"),
    ([0, 1, 2], [0, None, 2], "is nan at point 1"),
    ([0], [0], "fewer than 2"),
    ([], [], "fewer than 2"),
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]], "flat sequences"),
])
def test_garbled_waveform_raises(time, values, message):
    with pytest.raises(StepError, match=message):
        waveform(time, values)
    with pytest.raises(StepError):
        overshoot(time, values, 0, 1, 0, 1)


def test_window_outside_the_run_raises():
    time, vout = step_wave(first_order(1 * US))
    with pytest.raises(StepError, match="does not lie within the run"):
        final_value(time, vout, START, STOP + 1 * US)
    with pytest.raises(StepError, match="outside the run"):
        value_at(time, vout, -1 * US)
