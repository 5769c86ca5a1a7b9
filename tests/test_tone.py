import math

import numpy as np
import pytest

from harlo.figures.tone import ToneError, rejection_db, tone_amplitude

FREQUENCY = 1e3
PERIOD = 1 / FREQUENCY
PERIODS = 3


def db(ratio):
    return 20 * math.log10(ratio)


def uneven_time(duration=4 * PERIOD, longest=PERIOD / 40, seed=3):
    """Time points from 0 to duration with random steps of 5% to 100% of longest."""
    rng = np.random.default_rng(seed)
    steps = longest * rng.uniform(0.05, 1.0, int(2 * duration / longest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < duration]
    return np.append(time, duration)


def sine(time, amplitude, frequency=FREQUENCY, phase=0.7):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


# amplitude

@pytest.mark.parametrize("amplitude, level, drift", [(0.1, 10.0, -2.0), (47e-6, 9.0, 0.02), (2.0, 0.5, 5.0)],
                         ids=["supply", "output", "large"])
def test_sine_on_drifting_level(amplitude, level, drift):
    time = uneven_time()
    values = level + drift * time + sine(time, amplitude)
    assert abs(db(tone_amplitude(time, values, FREQUENCY, PERIODS) / amplitude)) < 0.1


def test_second_harmonic_is_not_read():
    time = uneven_time(seed=5)
    values = 9.0 + 0.01 * time + sine(time, 1e-3) + sine(time, 3e-4, 2 * FREQUENCY, phase=-1.1)
    assert abs(db(tone_amplitude(time, values, FREQUENCY, PERIODS) / 1e-3)) < 0.1


def test_only_the_last_periods_are_read():
    time = uneven_time(duration=6 * PERIOD)
    values = 5.0 + np.where(time < 3 * PERIOD, sine(time, 0.5), sine(time, 0.1))
    assert abs(db(tone_amplitude(time, values, FREQUENCY, PERIODS) / 0.1)) < 0.1


# tone not there

@pytest.mark.parametrize("noise, other", [(1e-3, 0.0), (0.0, 1e-3), (1e-3, 1e-3)],
                         ids=["noise", "other tone", "noise and other tone"])
def test_waveform_without_the_tone(noise, other):
    time = np.arange(4001) * 1e-6
    rng = np.random.default_rng(11)
    values = 9.0 + noise * rng.standard_normal(time.size) + sine(time, other, 1370.0)
    with pytest.raises(ToneError, match="no tone"):
        tone_amplitude(time, values, FREQUENCY, PERIODS)


@pytest.mark.parametrize("level", [9.0, 0.0], ids=["dc", "zero"])
def test_flat_record_has_no_tone(level):
    time = np.arange(4001) * 1e-6
    with pytest.raises(ToneError, match="no tone"):
        tone_amplitude(time, np.full(time.size, level), FREQUENCY, PERIODS)


@pytest.mark.parametrize("margin_db, present", [(0.1, True), (-0.1, False)], ids=["inside", "past"])
def test_presence_limit(margin_db, present):
    # the eighth harmonic is left in the residual, and its rms is amplitude/sqrt(2)
    time = np.arange(4001) * 1e-6
    residual = 1e-4
    amplitude = residual * 10 ** ((20 + margin_db) / 20)
    values = 9.0 + sine(time, amplitude) + math.sqrt(2) * residual * np.cos(2 * math.pi * 8 * FREQUENCY * time)
    if present:
        assert abs(db(tone_amplitude(time, values, FREQUENCY, PERIODS) / amplitude)) < 0.01
    else:
        with pytest.raises(ToneError, match="no tone"):
            tone_amplitude(time, values, FREQUENCY, PERIODS)


# inputs

TIME = np.arange(4001) * 1e-6
WAVE = 9.0 + sine(TIME, 1e-3)


def spoiled(array, index, value):
    array = np.array(array, dtype=float)
    array[index] = value
    return array


@pytest.mark.parametrize("time, values", [
    ([], []),
    (TIME, WAVE[:-1]),
    (TIME[:-1], WAVE),
    (TIME, spoiled(WAVE, 2500, math.nan)),
    (TIME, spoiled(WAVE, 3500, math.inf)),
    (spoiled(TIME, 3000, math.nan), WAVE),
    (TIME[::-1], WAVE),
    (spoiled(TIME, 2000, TIME[1999]), WAVE),
    (spoiled(TIME, 2000, TIME[1998]), WAVE),
    (TIME, ["9.0"] * TIME.size),
    (TIME, [None] * TIME.size),
    (TIME, WAVE.astype(complex)),
    (TIME, np.vstack((WAVE, WAVE))),
    ([0.0], [9.0]),
], ids=["empty", "short values", "short time", "nan value", "inf value", "nan time", "decreasing time",
        "repeated time", "time going back", "text", "none", "complex", "two dimensions", "one point"])
def test_garbled_record(time, values):
    with pytest.raises(ToneError):
        tone_amplitude(time, values, FREQUENCY, PERIODS)


@pytest.mark.parametrize("frequency, periods", [
    (0.0, 3), (-1e3, 3), (math.nan, 3), (math.inf, 3), ("1k", 3), (True, 3),
    (1e3, 0), (1e3, -1), (1e3, 2.5), (1e3, 3.0), (1e3, True), (1e3, None),
], ids=["zero frequency", "negative frequency", "nan frequency", "inf frequency", "text frequency",
        "bool frequency", "no period", "negative periods", "half period", "float periods", "bool periods",
        "none periods"])
def test_bad_frequency_or_periods(frequency, periods):
    with pytest.raises(ToneError):
        tone_amplitude(TIME, WAVE, frequency, periods)


@pytest.mark.parametrize("duration, passes", [(3 * PERIOD, True), (2.99 * PERIOD, False)], ids=["exact", "short"])
def test_record_length(duration, passes):
    time = np.linspace(0.0, duration, 3001)
    values = 9.0 + sine(time, 1e-3)
    if passes:
        assert abs(db(tone_amplitude(time, values, FREQUENCY, PERIODS) / 1e-3)) < 0.1
    else:
        with pytest.raises(ToneError, match="shorter"):
            tone_amplitude(time, values, FREQUENCY, PERIODS)


# coarse steps

@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False)], ids=["inside", "past"])
def test_coarse_step_limit(fraction, passes):
    step = fraction * PERIOD / 32
    time = np.arange(round(4 * PERIOD / step) + 1) * step
    values = 9.0 + sine(time, 1e-3)
    if passes:
        assert abs(db(tone_amplitude(time, values, FREQUENCY, PERIODS) / 1e-3)) < 0.1
    else:
        with pytest.raises(ToneError, match="longer than 1/32"):
            tone_amplitude(time, values, FREQUENCY, PERIODS)


@pytest.mark.parametrize("gap_at, passes", [(0.5 * PERIOD, True), (0.98 * PERIOD, False), (2.5 * PERIOD, False)],
                         ids=["before the window", "across the window start", "in the window"])
def test_one_coarse_step(gap_at, passes):
    time = np.arange(4001) * 1e-6
    time = np.concatenate((time[time <= gap_at], time[time >= gap_at + 0.05 * PERIOD]))
    values = 9.0 + sine(time, 1e-3)
    if passes:
        assert abs(db(tone_amplitude(time, values, FREQUENCY, PERIODS) / 1e-3)) < 0.1
    else:
        with pytest.raises(ToneError, match="longer than 1/32"):
            tone_amplitude(time, values, FREQUENCY, PERIODS)


# rejection

def test_rejection_of_known_ratio():
    time = uneven_time(seed=9)
    supply = 10.0 + sine(time, 0.1)
    output = 9.0 + 1e-3 * time + sine(time, 47e-6, phase=2.0)
    expected = db(0.1 / 47e-6)
    forward = rejection_db(time, supply, output, FREQUENCY, PERIODS)
    backward = rejection_db(time, output, supply, FREQUENCY, PERIODS)
    assert abs(forward - expected) < 0.1
    assert abs(backward + expected) < 0.1
    assert backward == pytest.approx(-forward, abs=1e-9)


def test_rejection_without_output_tone():
    time = uneven_time(seed=9)
    supply = 10.0 + sine(time, 0.1)
    output = 9.0 + 1e-6 * np.random.default_rng(2).standard_normal(time.size)
    with pytest.raises(ToneError, match="no tone"):
        rejection_db(time, supply, output, FREQUENCY, PERIODS)
