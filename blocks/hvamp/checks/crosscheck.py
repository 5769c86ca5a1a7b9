"""Cross-checks of the hvamp benches, run by signoff as the command bench crosscheck.

    python3 -m blocks.hvamp.checks.crosscheck

The command runs the ac, step, ripple (psrr) and ripple-transient decks on
$SIGNOFF_NETLIST with the models and parameters of $SIGNOFF_HEADER, each in
its own folder under $SIGNOFF_DIR, and reads them with the benches' own
post-script code. It compares the closed-loop bandwidth of the ac bench with
0.35 divided by the one-code step's 10-90% rise time at each output level,
and the 1 kHz VDDHV rejection of the psrr bench at VOUT = 9.0 V with the
rejection read by a Fourier transform from a transient with 100 mV of 1 kHz
sine on VDDHV. Both pairs and every bench figure are printed as
`name = number` lines. The exit code is 1 when a pair disagrees or a run is
not valid, and 2 when a deck cannot be run or a file cannot be read.
"""

import os
import sys

from harlo.checks.deck import CheckError, compose, read_deck, run, signoff_settings
from harlo.figures.post import RunError, number
from harlo.figures.raw import RawError, read_run
from harlo.figures.tone import ToneError, rejection_db

from ..figures import ac as hvamp_ac, psrr as hvamp_psrr, step as hvamp_step
from ..figures.operating_point import OP_VECTORS, check_operating_point, check_transient

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
DECKS = {
    "ac": "hvamp_ac.sp",
    "step": "hvamp_step.sp",
    "psrr": "hvamp_psrr.sp",
    "ripple": "hvamp_ripple.sp",
}

# a first-order response rises from 10% to 90% in 2.2 time constants
RISE_FACTOR = 0.35
BW_TOLERANCE_PCT = 20.0
PSRR_TOLERANCE_DB = 2.0

RIPPLE_FREQUENCY = 1e3
RIPPLE_PERIODS = 3
RIPPLE_VECTORS = ("time", "v(vout)", "v(vddhv)")
# the level at which the ripple transient runs, as psrr names it
RIPPLE_LEVEL = "high"


def run_deck(name, header, netlist, folder):
    """Run one bench deck in folder/name; return the run folder. Raises CheckError when ngspice fails."""
    text = compose(read_deck(os.path.join(BENCHES, DECKS[name]), name), header, netlist)
    return run(text, os.path.join(folder, name), name)


def load_ripple(place):
    return (read_run(place, "ripple_op.raw", ("real",), OP_VECTORS),
            read_run(place, "ripple.raw", ("real",), RIPPLE_VECTORS))


def ripple_rejection(op, tran):
    """VDDHV rejection at the ripple frequency in dB, from the tones of VDDHV and VOUT in the transient."""
    check_operating_point(op, "the ripple transient's operating point")
    check_transient(tran, "the ripple transient")
    try:
        return rejection_db(tran["time"], tran["v(vddhv)"], tran["v(vout)"], RIPPLE_FREQUENCY, RIPPLE_PERIODS)
    except ToneError as error:
        raise RunError(f"the ripple transient: {error}") from None


def bandwidth_deviation_pct(bw_hz, rise_us):
    """Percent by which 0.35 / rise time differs from the ac bandwidth, unsigned."""
    if bw_hz <= 0 or rise_us <= 0:
        raise RunError(f"a bandwidth of {bw_hz:.6g} Hz or a rise time of {rise_us:.6g} us cannot be compared")
    return abs(RISE_FACTOR / (rise_us * 1e-6) / bw_hz - 1) * 100


def compare(ac, step, psrr, ripple_db):
    """({figure: value}, [disagreement]) from the ac, step and psrr figures and the transient's rejection."""
    result, disagreements = {}, []
    deviations = []
    for name, _ in hvamp_ac.LEVELS:
        bw, rise = ac[f"bw_{name}_hz"], step[f"rise_small_{name}_us"]
        deviation = bandwidth_deviation_pct(bw, rise)
        result[f"bw_ac_{name}_hz"] = bw
        result[f"bw_step_{name}_hz"] = RISE_FACTOR / (rise * 1e-6)
        result[f"bw_dev_{name}_pct"] = deviation
        deviations.append(deviation)
        if deviation > BW_TOLERANCE_PCT:
            disagreements.append(f"at VOUT {name} the bandwidth is {bw:.6g} Hz from the ac bench and "
                                 f"{RISE_FACTOR / (rise * 1e-6):.6g} Hz from the {rise:.6g} us rise time, "
                                 f"{deviation:.3g}% apart, more than {BW_TOLERANCE_PCT:g}%")
    result["bw_dev_pct"] = max(deviations)

    ac_db = psrr[f"hv_1k_{RIPPLE_LEVEL}_db"]
    result["psrr_ac_db"] = ac_db
    result["psrr_tran_db"] = ripple_db
    result["psrr_dev_db"] = abs(ac_db - ripple_db)
    if result["psrr_dev_db"] > PSRR_TOLERANCE_DB:
        disagreements.append(f"the 1 kHz VDDHV rejection at 9.0 V is {ac_db:.4g} dB from the ac bench and "
                             f"{ripple_db:.4g} dB from the transient, more than {PSRR_TOLERANCE_DB:g} dB apart")
    return result, disagreements


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m blocks.hvamp.checks.crosscheck (reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    try:
        settings = signoff_settings()
    except CheckError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2

    try:
        places = {name: run_deck(name, settings["header"], settings["netlist"], settings["dir"]) for name in DECKS}
        ac_runs, step_run = hvamp_ac.load(places["ac"]), hvamp_step.load(places["step"])
        psrr_runs, ripple_run = hvamp_psrr.load(places["psrr"]), load_ripple(places["ripple"])
    except (CheckError, RawError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2
    try:
        ac = hvamp_ac.measure(ac_runs)
        step = hvamp_step.measure(*step_run)
        psrr = hvamp_psrr.measure(psrr_runs)
        ripple_db = ripple_rejection(*ripple_run)
        result, disagreements = compare(ac, step, psrr, ripple_db)
    except RunError as error:
        print(f"crosscheck: run not valid: {error}", file=sys.stderr)
        return 1

    for figures in (ac, step, psrr, result):
        for figure, value in figures.items():
            print(f"{figure} = {number(value)}")
    for text in disagreements:
        print(f"crosscheck: {text}", file=sys.stderr)
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main())
