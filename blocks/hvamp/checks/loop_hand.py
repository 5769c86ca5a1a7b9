"""hvamp's small-signal model against the loop bench at tt and VOUT = 4.75 V.

    python -m blocks.hvamp.checks.loop_hand FOLDER

FOLDER holds the loop bench's run folders as `signoff run signoff/hvamp.toml`
leaves them (build/signoff/hvamp/spec/loop), of which tt_vout_4.75 and its
post.log of blocks.hvamp.figures.loop are read. The check prints phase margin
and crossover of both and fails when either pair lies outside its tolerance.
"""

import os
import sys

from .. import loop_model, sizing
from .dc_hand import HandError, read_figures

RUN = "tt_vout_4.75"
NEEDED = ("pm_deg", "ugf_hz")

# A crossover off by a factor of two, or a pole moved from half the crossover
# to twice it (37 deg), falls well outside these.
PM_TOLERANCE = 5.0
UGF_TOLERANCE = 0.2


def model_figures():
    corner = loop_model.BY_CORNER["tt"]
    cc = loop_model.mim_cap(sizing.CC_W, sizing.CC_L, sizing.CC_PLATES, corner.cap)
    result = loop_model.margins(corner, sizing.VOUT_MID, cc)
    return {"pm_deg": result["pm_deg"], "ugf_hz": result["ugf_hz"]}


def compare(model, bench):
    """[(what, model, bench, tolerance text, passes)] for phase margin and crossover."""
    pm_error = bench["pm_deg"] - model["pm_deg"]
    ugf_error = bench["ugf_hz"] / model["ugf_hz"] - 1
    return [("phase margin, deg", model["pm_deg"], bench["pm_deg"], f"within {PM_TOLERANCE:g} deg",
             abs(pm_error) <= PM_TOLERANCE),
            ("unity-gain crossover, kHz", model["ugf_hz"] / 1e3, bench["ugf_hz"] / 1e3,
             f"within {100 * UGF_TOLERANCE:g}%", abs(ugf_error) <= UGF_TOLERANCE)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m blocks.hvamp.checks.loop_hand FOLDER", file=sys.stderr)
        return 2
    try:
        if not os.path.isdir(argv[0]):
            raise HandError(f"{argv[0]}: no such folder")
        bench = read_figures(os.path.join(argv[0], RUN, "post.log"), NEEDED)
        model = model_figures()
    except HandError as error:
        print(f"loop_hand: {error}", file=sys.stderr)
        return 2
    rows = compare(model, bench)
    print(f"small-signal model against the loop bench, tt, VOUT = {sizing.VOUT_MID} V, "
          f"CC {loop_model.mim_cap(sizing.CC_W, sizing.CC_L, sizing.CC_PLATES, 'typical') * 1e12:.2f} pF")
    print(f"{'figure':28s} {'model':>10s} {'bench':>10s}  tolerance")
    for what, hand, simulated, tolerance, passes in rows:
        print(f"{what:28s} {hand:10.4g} {simulated:10.4g}  {tolerance}{'' if passes else '  FAILS'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
