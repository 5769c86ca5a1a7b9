"""hvamp's hand calculation against the dc bench: IDDHV, the gain, VOUT at the
DAC's top code and the floating mirror's reference at tt, and the spread of
gain and offset over the mismatch samples.

    python -m blocks.hvamp.checks.dc_hand FOLDER

FOLDER holds the dc bench's run folders as `signoff run signoff/hvamp.toml`
leaves them (build/signoff/hvamp/spec/dc): tt, and tt_sample_N for each
mismatch sample, each with the post.log of blocks.hvamp.figures.dc. The check
prints each pair and fails when one lies outside its tolerance, which is
tight enough to catch a factor of two.
"""

import math
import os
import re
import sys

from .. import sizing
from harlo.checks.matching import FIGURE_LINE, sigma

# the first four are single runs at tt; the two sigmas come from 30 samples,
# whose own spread is about 13% (one sigma)
TOLERANCES = {"iddhv_ua": 0.15, "gain": 0.005, "vout_top": 0.005, "iref_ua": 0.10}
SIGMA_FACTOR = 1.4
MIN_SAMPLES = 10

SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
VIN_TOP = 0.830
NEEDED = ("gain_min", "gain_max", "iddhv_max_ua", "offset_out_mv", "vout_top", "iref_ua")


class HandError(ValueError):
    """The bench's results cannot be read."""


def read_figures(path, needed=NEEDED):
    if not os.path.isfile(path):
        raise HandError(f"{path}: no such file")
    found = {}
    with open(path) as log:
        for number, line in enumerate(log, 1):
            if not line.strip():
                continue
            match = FIGURE_LINE.match(line)
            if not match:
                raise HandError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise HandError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise HandError(f"{path}:{number}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in needed if name not in found]
    if missing:
        raise HandError(f"{path}: no {', '.join(missing)}")
    return found


def read_folder(folder):
    """(figures at tt, [figures of each sample])."""
    if not os.path.isdir(folder):
        raise HandError(f"{folder}: no such folder")
    typical = read_figures(os.path.join(folder, "tt", "post.log"))
    samples = sorted((int(match.group(1)), name) for name in os.listdir(folder)
                     for match in [SAMPLE_FOLDER.match(name)] if match)
    if len(samples) < MIN_SAMPLES:
        raise HandError(f"{folder}: {len(samples)} mismatch samples, fewer than {MIN_SAMPLES}")
    return typical, [read_figures(os.path.join(folder, name, "post.log")) for _, name in samples]


def hand_figures():
    iddhv = max(sizing.operating_point(vout)[1]["iddhv"]
                for vout in (sizing.VOUT_LOW, sizing.VOUT_MID, sizing.VOUT_HIGH))
    reference = sizing.operating_point(sizing.VOUT_MID)[1]["reference"]
    return {"iddhv_ua": iddhv * 1e6, "gain": sizing.gain(), "vout_top": sizing.gain() * VIN_TOP,
            "iref_ua": reference * 1e6, "gain_sigma_pct": 100 * sizing.gain_sigma(),
            "offset_sigma_mv": 1e3 * sizing.output_offset_sigma()}


def simulated_figures(typical, samples):
    gains = [(run["gain_min"] + run["gain_max"]) / 2 for run in samples]
    return {"iddhv_ua": typical["iddhv_max_ua"], "gain": (typical["gain_min"] + typical["gain_max"]) / 2,
            "vout_top": typical["vout_top"], "iref_ua": typical["iref_ua"],
            "gain_sigma_pct": 100 * sigma(gains) / sizing.gain(),
            "offset_sigma_mv": sigma([run["offset_out_mv"] for run in samples])}


def compare(hand, simulated):
    """[(name, hand, simulated, tolerance text, passes)] for the six pairs."""
    rows = []
    for name, what in (("iddhv_ua", "IDDHV at tt, uA"), ("gain", "gain at tt, V/V"),
                       ("vout_top", "VOUT at VIN = 0.830 V at tt, V"), ("iref_ua", "mirror reference at tt, uA")):
        tolerance = TOLERANCES[name]
        error = simulated[name] / hand[name] - 1
        rows.append((what, hand[name], simulated[name], f"within {100 * tolerance:g}%", abs(error) <= tolerance))
    for name, what in (("gain_sigma_pct", "gain sigma over the samples, %"),
                       ("offset_sigma_mv", "sigma of VOUT - 11 VIN at 4.75 V, mV")):
        ratio = simulated[name] / hand[name]
        rows.append((what, hand[name], simulated[name], f"within a factor of {SIGMA_FACTOR:g}",
                     1 / SIGMA_FACTOR <= ratio <= SIGMA_FACTOR))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m blocks.hvamp.checks.dc_hand FOLDER", file=sys.stderr)
        return 2
    try:
        typical, samples = read_folder(argv[0])
    except HandError as error:
        print(f"dc_hand: {error}", file=sys.stderr)
        return 2
    rows = compare(hand_figures(), simulated_figures(typical, samples))
    print(f"hand calculation against the dc bench, tt and {len(samples)} samples")
    print(f"{'figure':40s} {'hand':>10s} {'bench':>10s}  tolerance")
    for what, hand, simulated, tolerance, passes in rows:
        print(f"{what:40s} {hand:10.4g} {simulated:10.4g}  {tolerance}{'' if passes else '  FAILS'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
