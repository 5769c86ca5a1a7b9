"""hvamp's VDDHV rejection at 2 MHz, from the mirror gate's lag, against the psrr bench at tt.

    python -m blocks.hvamp.checks.psrr_hand FOLDER

FOLDER holds the psrr bench's run folders as `signoff run signoff/hvamp.toml`
leaves them (build/signoff/hvamp/spec/psrr); tt/psrr_hv_mid.raw,
tt/psrr_hv_high.raw and tt/post.log are read. At 2 MHz the loop gain is
below 0.05, so VOUT is the 10 pF load charged by what VDDHV injects. The
injection is MP1's change of current, gm1 (VDDHV - PG1), because the mirror
gate PG1 follows VDDHV only through the reference diode. gm1 comes from the
sizing model and the lag of PG1 from the bench, so the check tests the path
and the load, not the lag. It fails when the two differ by more than 3 dB at
VOUT = 4.75 V or 9.0 V. Beside it the check prints the capacitive divider of
MP2 against the load: its gate-drain overlap at 4.75 V, and its whole gate at
9.0 V, where MP2 is in triode and its channel joins P1 to VOUT.
"""

import cmath
import math
import os
import sys

from harlo.figures.raw import RawError, read_run
from .. import loop_model, sizing
from .dc_hand import HandError, read_figures

RUN = "tt"
FREQUENCY = 2e6
LOAD = 10e-12
LEVELS = (("mid", sizing.VOUT_MID), ("high", 9.0))
VECTORS = ("frequency", "v(vout)", "v(vddhv)", "v(xdut.pg1)")

# a factor of two in gm1 or in the load is 6 dB
TOLERANCE_DB = 3.0

# gate-drain overlap of pfet_g5v0d10v5 per metre of width, the kit model's cgdo
PFET_CGDO = 1.9771e-10


def at_frequency(vectors, name, frequency):
    """The complex value of a vector at frequency, interpolated linearly in log frequency."""
    scale = [value.real for value in vectors["frequency"]]
    for k in range(len(scale) - 1):
        if scale[k] <= frequency <= scale[k + 1]:
            share = math.log(frequency / scale[k]) / math.log(scale[k + 1] / scale[k])
            low, high = vectors[name][k], vectors[name][k + 1]
            return low + (high - low) * share
    raise HandError(f"{frequency:g} Hz lies outside the sweep")


def hand_rejection(gm1, lag, frequency=FREQUENCY, load=LOAD):
    """Rejection in dB of gm1 * lag driving the load; lag is (VDDHV - PG1) / VDDHV."""
    gain = gm1 * abs(lag) / (2 * math.pi * frequency * load)
    if gain <= 0:
        raise HandError("the mirror gate follows VDDHV exactly, so the path carries nothing")
    return -20 * math.log10(gain)


def divider_rejection(name):
    """Rejection in dB of MP2's coupling capacitance against the load at level name."""
    mp2 = sizing.BY_NAME["MP2"]
    overlap = PFET_CGDO * mp2.w * 1e-6 * mp2.nf
    coupling = overlap if name == "mid" else loop_model.gate_cap("MP2")
    return 20 * math.log10((LOAD + coupling) / coupling), coupling


def compare(folder):
    """[(level, vout, gm1, lag, hand dB, bench dB, passes)] at the two levels."""
    bench = read_figures(os.path.join(folder, RUN, "post.log"), [f"hv_2meg_{name}_db" for name, _ in LEVELS])
    corner = loop_model.BY_CORNER["tt"]
    cc = loop_model.mim_cap(sizing.CC_W, sizing.CC_L, sizing.CC_PLATES, corner.cap)
    rows = []
    for name, vout in LEVELS:
        try:
            vectors = read_run(os.path.join(folder, RUN), f"psrr_hv_{name}.raw", ("complex",), VECTORS)
        except RawError as error:
            raise HandError(str(error)) from None
        source = at_frequency(vectors, "v(vddhv)", FREQUENCY)
        if source == 0:
            raise HandError(f"psrr_hv_{name}.raw: VDDHV carries no ac signal")
        lag = (source - at_frequency(vectors, "v(xdut.pg1)", FREQUENCY)) / source
        gm1 = loop_model.parameters(corner, vout, cc)["MP1"][0]
        hand = hand_rejection(gm1, lag)
        simulated = bench[f"hv_2meg_{name}_db"]
        rows.append((name, vout, gm1, lag, hand, simulated, abs(hand - simulated) <= TOLERANCE_DB))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m blocks.hvamp.checks.psrr_hand FOLDER", file=sys.stderr)
        return 2
    try:
        if not os.path.isdir(argv[0]):
            raise HandError(f"{argv[0]}: no such folder")
        rows = compare(argv[0])
    except HandError as error:
        print(f"psrr_hand: {error}", file=sys.stderr)
        return 2
    print(f"VDDHV rejection at {FREQUENCY / 1e6:g} MHz, tt: gm1 (VDDHV - PG1) into {LOAD * 1e12:g} pF "
          f"against the psrr bench, within {TOLERANCE_DB:g} dB")
    print(f"{'VOUT, V':>8s} {'gm1, uS':>9s} {'PG1 lag, %':>11s} {'lag, deg':>9s} {'hand, dB':>9s} {'bench, dB':>10s}"
          f" {'MP2 C, fF':>10s} {'divider, dB':>12s}")
    for name, vout, gm1, lag, hand, simulated, passes in rows:
        divider, coupling = divider_rejection(name)
        print(f"{vout:8.2f} {gm1 * 1e6:9.2f} {abs(lag) * 100:11.3f} {math.degrees(cmath.phase(lag)):9.1f} "
              f"{hand:9.2f} {simulated:10.2f} {coupling * 1e15:10.1f} {divider:12.2f}{'' if passes else '  FAILS'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
