"""hvamp's output stack from the sizing code against the SOA check's record: the drops across MNC2 and MP2
at VOUT = 0.5 V and 9.0 V on the rising dc ramp at tt, and the body current of the one that holds the high
voltage.

    python -m blocks.hvamp.checks.soa_hand FOLDER

FOLDER is the SOA check's run folder at tt as `signoff run signoff/hvamp.toml`
leaves it (build/signoff/hvamp/spec/soa/tt), with the netlist it was given
and the run of the dc deck at VDDHV = 10 V. The check prints each pair and
fails when one lies outside its tolerance.
"""

import os
import sys

from harlo.checks import soa
from harlo.figures.raw import RawError, read_raw

from .. import sizing
from .dc_hand import HandError

DC_RUN = "hvamp_dc"
DC_RAW = "dc.raw"
LEVELS = (sizing.VOUT_LOW, sizing.VOUT_HIGH)

# (device, node above, node below) as the sizing code names them
DROPS = (("MNC2", "VOUT", "N2"), ("MP2", "P1", "VOUT"))

# A device that holds the high voltage follows its gate and the level, so
# the two agree closely; a device in triode drops tens of millivolts that the
# EKV triode formula gives to within a factor of about 1.5. Either tolerance
# catches a factor of two.
HELD_TOLERANCE = 0.05
TRIODE_FACTOR = 1.6
TRIODE_BELOW = 0.5

# the body-current fit of the sizing code against the model's own currents,
# which the SOA check reads for body_ratio_max
BODY_TOLERANCE = 0.15


def load(folder):
    """({device name: Device}, dc vectors) of the SOA check's dc run in folder."""
    if not os.path.isdir(folder):
        raise HandError(f"{folder}: no such folder")
    place = os.path.join(folder, DC_RUN)
    try:
        with open(os.path.join(folder, soa.NETLIST_COPY)) as netlist, open(os.path.join(place, "run.sp")) as deck:
            devices = soa.devices_of(netlist.read(), deck.read())
    except OSError as error:
        raise HandError(f"cannot read the SOA check's record in {folder}: {error.strerror}") from None
    except soa.NetlistError as error:
        raise HandError(f"{folder}: {error}") from None
    try:
        vectors = read_raw(os.path.join(place, DC_RAW), kinds=("real",))
    except RawError as error:
        raise HandError(str(error)) from None
    for name in ("time", "v(vin)", "v(vout)"):
        if name not in vectors:
            raise HandError(f"{place}/{DC_RAW} has no vector {name}")
    return {device.name.upper(): device for device in devices}, vectors


def rising_crossing(vectors, level):
    """(point, fraction) where VOUT first rises through level after VIN's lowest point."""
    vin, vout = vectors["v(vin)"], vectors["v(vout)"]
    start = min(range(len(vin)), key=vin.__getitem__)
    for k in range(start + 1, len(vout)):
        if vout[k - 1] < level <= vout[k]:
            return k - 1, (level - vout[k - 1]) / (vout[k] - vout[k - 1])
    raise HandError(f"VOUT never rises through {level} V after VIN's lowest point")


def drop(device, vectors, point, fraction):
    """|V(d) - V(s)| of a transistor between two points, interpolated."""
    values = []
    for terminal in ("d", "s"):
        vector = device.vectors[terminal]
        if vector is None:
            values.append(0.0)
            continue
        if vector not in vectors:
            raise HandError(f"the dc run has no vector {vector} for {device.name}")
        trace = vectors[vector]
        values.append(trace[point] + fraction * (trace[point + 1] - trace[point]))
    return abs(values[0] - values[1])


def hand_drops():
    """{(device, level): drop} from the sizing code's operating point."""
    result = {}
    for level in LEVELS:
        nodes = sizing.operating_point(level)[0]
        for name, upper, lower in DROPS:
            result[(name, level)] = nodes[upper] - nodes[lower]
    return result


def agrees(hand, bench):
    if hand >= TRIODE_BELOW:
        return abs(bench / hand - 1) <= HELD_TOLERANCE
    if hand <= 0 or bench <= 0:
        return False
    return 1 / TRIODE_FACTOR <= bench / hand <= TRIODE_FACTOR


def body_ratio(device, vectors, point, fraction):
    """Body over channel current of a transistor between two points, as the SOA check reads it."""
    values = {}
    for parameter in (soa.CHANNEL_PARAMETER,) + soa.BODY_PARAMETERS:
        name = soa.parameter_vector(device, parameter)
        if name not in vectors:
            raise HandError(f"the dc run has no vector {name}")
        trace = vectors[name]
        values[parameter] = abs(trace[point] + fraction * (trace[point + 1] - trace[point]))
    if values[soa.CHANNEL_PARAMETER] <= 0:
        raise HandError(f"{device.name} carries no channel current")
    return sum(values[parameter] for parameter in soa.BODY_PARAMETERS) / values[soa.CHANNEL_PARAMETER]


def compare(devices, vectors):
    """[(figure, device, level, hand, bench, tolerance, passes)] of every drop, and of the body ratio of each
    device that holds the high voltage."""
    hand = hand_drops()
    rows = []
    for level in LEVELS:
        point, fraction = rising_crossing(vectors, level)
        for name, _, _ in DROPS:
            # the schematic writer puts X before each device name of the table
            instance = f"X{name}"
            if instance not in devices:
                raise HandError(f"the SOA record has no device {instance}")
            expected = hand[(name, level)]
            bench = drop(devices[instance], vectors, point, fraction)
            tolerance = (f"within {100 * HELD_TOLERANCE:g}%" if expected >= TRIODE_BELOW
                         else f"within a factor of {TRIODE_FACTOR:g}")
            rows.append(("drop, V", name, level, expected, bench, tolerance, agrees(expected, bench)))
            if expected >= TRIODE_BELOW:
                expected_ratio = sizing.body_ratio(sizing.BY_NAME[name], expected)
                ratio = body_ratio(devices[instance], vectors, point, fraction)
                rows.append(("body ratio", name, level, expected_ratio, ratio, f"within {100 * BODY_TOLERANCE:g}%",
                             abs(ratio / expected_ratio - 1) <= BODY_TOLERANCE))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m blocks.hvamp.checks.soa_hand FOLDER", file=sys.stderr)
        return 2
    try:
        rows = compare(*load(argv[0]))
    except HandError as error:
        print(f"soa_hand: {error}", file=sys.stderr)
        return 2
    print("output stack, sizing code against the SOA check's dc run at tt, VDDHV = 10 V")
    print(f"{'figure':12s} {'device':8s} {'VOUT, V':>8s} {'hand':>10s} {'bench':>10s}  tolerance")
    for figure, name, level, hand, bench, tolerance, passes in rows:
        print(f"{figure:12s} {name:8s} {level:8.2f} {hand:10.4g} {bench:10.4g}  {tolerance}"
              f"{'' if passes else '  FAILS'}")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
