"""Loop gain, stability margins and closed-loop bandwidth from ac sweeps."""

import cmath
import math


class LoopError(ValueError):
    """The sweep gives no figure."""


def finite_values(what, values):
    """values as complex numbers; LoopError names the first that is not a finite number."""
    result = []
    for point, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float, complex)):
            raise LoopError(f"{what} at point {point} is {value!r}, not a number")
        value = complex(value)
        if not cmath.isfinite(value):
            raise LoopError(f"{what} at point {point} is {value}")
        result.append(value)
    return result


def tian_loop_gain(fb_voltage, inn_voltage, probe_current):
    """Loop gain T at each frequency from the two runs of a Tian probe.

    The bench breaks the loop with `vprobe inn fb dc 0 ac 1` and
    `iprobe 0 fb dc 0 ac 0`, then runs again with vprobe at ac 0 and iprobe at
    ac 1. fb_voltage and inn_voltage are v(fb) and v(inn) of the first run,
    probe_current is i(vprobe) of the second, positive into the + terminal
    INN as ngspice counts it. With Tv = -v(fb)/v(inn) and
    Ti = -1/i(vprobe) - 1, T = (Tv*Ti - 1)/(Tv + Ti + 2).
    """
    fb_voltage = finite_values("v(fb)", fb_voltage)
    inn_voltage = finite_values("v(inn)", inn_voltage)
    probe_current = finite_values("i(vprobe)", probe_current)
    if not len(fb_voltage) == len(inn_voltage) == len(probe_current):
        raise LoopError(f"v(fb), v(inn) and i(vprobe) have {len(fb_voltage)}, {len(inn_voltage)} "
                        f"and {len(probe_current)} points")
    if not fb_voltage:
        raise LoopError("v(fb), v(inn) and i(vprobe) hold no point")

    gains = []
    for point, (fb, inn, current) in enumerate(zip(fb_voltage, inn_voltage, probe_current)):
        if inn == 0:
            raise LoopError(f"v(inn) of the voltage run is 0 at point {point}")
        if current == 0:
            raise LoopError(f"i(vprobe) of the current run is 0 at point {point}")
        tv = -fb / inn
        ti = -1 / current - 1
        denominator = tv + ti + 2
        if denominator == 0:
            raise LoopError(f"Tv + Ti + 2 is 0 at point {point}")
        gain = (tv * ti - 1) / denominator
        if not cmath.isfinite(gain):
            raise LoopError(f"the loop gain overflows at point {point}")
        gains.append(gain)
    return gains


def band(freq, values, what):
    """(log frequencies, values as complex numbers) of a sweep, checked for use by margins and closed_loop."""
    freq, values = list(freq), list(values)
    if len(freq) != len(values):
        raise LoopError(f"{len(freq)} frequencies for {len(values)} points of the {what}")
    if len(freq) < 2:
        raise LoopError(f"the sweep has {len(freq)} points, fewer than 2")

    logs = []
    for point, f in enumerate(freq):
        if isinstance(f, complex) and f.imag == 0:
            f = f.real
        if isinstance(f, bool) or not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
            raise LoopError(f"frequency at point {point} is {f!r}, not a finite positive number")
        if logs and math.log(f) <= logs[-1]:
            raise LoopError(f"the frequency does not rise at point {point}: {f!r} Hz "
                            f"after {freq[point - 1]!r} Hz")
        logs.append(math.log(f))

    values = finite_values(what, values)
    for point, value in enumerate(values):
        if value == 0:
            raise LoopError(f"the {what} is 0 at point {point}")
    return logs, values


def between(trace, k, fraction):
    return trace[k] + (trace[k + 1] - trace[k]) * fraction


def unwrapped_phase(logs, gains):
    """Phase in radians at each point, the first within (-pi, pi] and each next within pi of the one before."""
    start = cmath.phase(gains[0])
    phases = [math.pi if start == -math.pi else start]
    for k in range(1, len(gains)):
        step = math.remainder(cmath.phase(gains[k]) - cmath.phase(gains[k - 1]), 2 * math.pi)
        if abs(step) == math.pi:
            raise LoopError(f"the phase turns by 180 deg between {math.exp(logs[k - 1]):.6g} Hz and "
                            f"{math.exp(logs[k]):.6g} Hz: too few points to unwrap it")
        phases.append(phases[-1] + step)
    return phases


def margins(freq, loop_gain):
    """Phase margin at the worst unity-gain crossing and gain margin of a loop gain over a band.

    Returns pm_deg and ugf_hz of the crossing with the smallest phase margin,
    crossings (how many times |T| crosses 1), and gm_db with
    phase_crossover_hz where the phase first falls through -180 deg, both None
    when it never does.
    """
    logs, gains = band(freq, loop_gain, "loop gain")
    levels = [math.log(abs(gain)) for gain in gains]
    if levels[0] <= 0:
        raise LoopError(f"the loop has no gain at the start of the band: |T| = {abs(gains[0]):.6g} "
                        f"at {math.exp(logs[0]):.6g} Hz")
    phases = unwrapped_phase(logs, gains)

    # unity-gain crossings
    found = []
    for k in range(len(levels) - 1):
        if (levels[k] > 0) != (levels[k + 1] > 0):
            fraction = levels[k] / (levels[k] - levels[k + 1])
            pm = 180 + math.degrees(between(phases, k, fraction))
            found.append((pm, math.exp(between(logs, k, fraction))))
    if not found:
        raise LoopError(f"|T| never crosses 0 dB between {math.exp(logs[0]):.6g} Hz and "
                        f"{math.exp(logs[-1]):.6g} Hz: it is {abs(gains[-1]):.6g} at the top")
    pm, ugf = min(found, key=lambda crossing: crossing[0])
    result = {"pm_deg": pm, "ugf_hz": ugf, "crossings": len(found),
              "gm_db": None, "phase_crossover_hz": None}

    # phase crossover
    for k in range(len(phases) - 1):
        if phases[k] > -math.pi >= phases[k + 1]:
            fraction = (phases[k] + math.pi) / (phases[k] - phases[k + 1])
            result["gm_db"] = -20 * between(levels, k, fraction) / math.log(10)
            result["phase_crossover_hz"] = math.exp(between(logs, k, fraction))
            break
    return result


def closed_loop(freq, response):
    """dc_gain, bw_hz and peaking_db of a closed-loop response over a band.

    dc_gain is |H| at the lowest frequency, bw_hz the first frequency where |H|
    falls below dc_gain/sqrt(2), and peaking_db the largest sample of |H| over
    dc_gain in dB, 0 when none lies above it.
    """
    logs, values = band(freq, response, "response")
    levels = [math.log(abs(value)) for value in values]
    dc_gain = abs(values[0])
    edge = levels[0] - math.log(2) / 2

    for k in range(len(levels) - 1):
        if levels[k + 1] < edge:
            fraction = (levels[k] - edge) / (levels[k] - levels[k + 1])
            bandwidth = math.exp(between(logs, k, fraction))
            break
    else:
        raise LoopError(f"the response never falls 3 dB below its {dc_gain:.6g} at {math.exp(logs[0]):.6g} Hz "
                        f"up to {math.exp(logs[-1]):.6g} Hz")

    peaking = 20 * (max(levels) - levels[0]) / math.log(10)
    return {"dc_gain": dc_gain, "bw_hz": bandwidth, "peaking_db": peaking}
