"""Amplitude of a sinusoidal tone in a transient, and the supply rejection read from two tones."""

import math
import numbers

import numpy as np

POINTS_PER_PERIOD = 256
HARMONICS = 5
COARSEST_STEP = 1 / 32
PRESENCE_DB = 20.0

# Roundoff alone can read as a tone on a flat record, so the residual rms is
# never taken below this fraction of the largest value in the window.
RESIDUAL_FLOOR = 1e-10


class ToneError(ValueError):
    """The record gives no tone amplitude."""


def real_vector(what, values):
    """values as a one-dimensional float array; ToneError when they are not finite real numbers."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ToneError(f"{what} is not a one-dimensional sequence")
    if array.size and array.dtype.kind not in "iuf":
        raise ToneError(f"{what} holds {array.dtype} values, not real numbers")
    array = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ToneError(f"{what} is {array[bad[0]]} at point {bad[0]}")
    return array


def positive_number(what, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ToneError(f"{what} is {value!r}, not a finite number")
    if value <= 0:
        raise ToneError(f"{what} is {value!r}, not positive")
    return float(value)


def tone_fit(time, values, frequency, periods):
    """(amplitude, residual rms, largest magnitude) of the tone over the last periods whole periods."""
    frequency = positive_number("the frequency", frequency)
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral):
        raise ToneError(f"periods is {periods!r}, not a whole number")
    if periods < 1:
        raise ToneError(f"periods is {periods}, fewer than 1")
    time = real_vector("the time scale", time)
    values = real_vector("the waveform", values)
    if time.size != values.size:
        raise ToneError(f"{time.size} time points for {values.size} values")
    if time.size == 0:
        raise ToneError("the record is empty")
    if time.size == 1:
        raise ToneError("the record holds a single point")
    steps = np.diff(time)
    if not np.all(steps > 0):
        point = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ToneError(f"the time does not rise at point {point}: {float(time[point])!r} s "
                        f"after {float(time[point - 1])!r} s")

    # window, allowing for rounding of the end time
    period = 1 / frequency
    span = periods * period
    end = time[-1]
    start = end - span
    if start < time[0] - 1e-9 * period:
        raise ToneError(f"the record spans {end - time[0]:.6g} s, shorter than {periods} periods "
                        f"of {frequency:.6g} Hz ({span:.6g} s)")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    longest = float(np.max(steps[first:]))
    if longest > COARSEST_STEP * period:
        raise ToneError(f"a time step of {longest:.6g} s in the window is longer than "
                        f"1/{round(1 / COARSEST_STEP)} of a period ({COARSEST_STEP * period:.6g} s)")

    # resample at the midpoints of a uniform grid
    count = periods * POINTS_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (span / count)
    samples = np.interp(grid, time, values)

    # mean, trend and harmonics 1 to 5 in one fit
    phase = 2 * math.pi * frequency * (grid - start)
    columns = [np.ones(count), (grid - start) / span - 0.5]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    model = np.column_stack(columns)
    coefficients = np.linalg.lstsq(model, samples, rcond=None)[0]
    amplitude = float(math.hypot(coefficients[2], coefficients[3]))
    residual = samples - model @ coefficients
    rms = float(np.sqrt(np.mean(residual ** 2)))
    return amplitude, rms, float(np.max(np.abs(samples)))


def tone_amplitude(time, values, frequency, periods):
    """Peak amplitude of the sinusoid at frequency (Hz) over the last periods whole periods of a record.

    The record is resampled by linear interpolation at 256 points a period
    and fitted by least squares with a constant, a linear trend, and a cosine
    and a sine at the frequency and at each harmonic from the second to the
    fifth; the amplitude is that of the fundamental pair. A sine over whole
    periods is not orthogonal to a linear trend, so the trend and the
    harmonics are fitted together with the tone to keep them out of it.

    The tone counts as present only when its amplitude stands at least
    20 dB above the rms of the fit residual, that is, of what remains after
    the mean, the trend, the tone and its harmonics 2 to 5 are removed.
    ToneError (a ValueError) is raised when the tone is not present, when the
    inputs are empty, of unequal length or not finite, when the time does not
    rise, when the record is shorter than the window, when periods is not a
    whole number of at least 1, when frequency is not positive, and when a
    time step in the window is longer than 1/32 of a period.
    """
    amplitude, rms, largest = tone_fit(time, values, frequency, periods)
    floor = max(rms, RESIDUAL_FLOOR * largest)
    if floor > 0 and amplitude < 10 ** (PRESENCE_DB / 20) * floor:
        level = 20 * math.log10(amplitude / floor) if amplitude > 0 else -math.inf
        raise ToneError(f"no tone at {frequency:.6g} Hz: its amplitude {amplitude:.6g} stands {level:.2f} dB "
                        f"above the residual rms {floor:.6g}, less than {PRESENCE_DB:g} dB")
    if amplitude == 0:
        raise ToneError(f"no tone at {frequency:.6g} Hz: the record is zero")
    return amplitude


def rejection_db(time, supply, output, frequency, periods):
    """20 log10 of the supply tone amplitude over the output tone amplitude at frequency."""
    return 20 * math.log10(tone_amplitude(time, supply, frequency, periods)
                           / tone_amplitude(time, output, frequency, periods))
