"""Safe-operating-area check: every device of a netlist against the kit's voltage limits at every time point.

    python3 -m harlo.checks.soa --supply NODE [--supply NODE ...] DECK[:PARAM=VALUE] ...

signoff runs it as a command bench on the netlist that it gives
($SIGNOFF_NETLIST, with $SIGNOFF_HEADER, in $SIGNOFF_DIR). Each DECK is a
bench deck, run once per argument, with PARAM set to VALUE by alterparam
before its first analysis where one is given. The figures are printed as
`name = number` lines and the worst device of each limit goes to soa.csv.
The exit code is 1 when a run is not valid (a node outside the rails) and 2
when a deck cannot be run, a file cannot be read or the netlist holds a
device that the check does not know.
"""

import argparse
import csv
import math
import os
import re
import shutil
import sys
from collections import namedtuple

from harlo.checks.deck import CheckError, compose, read_deck, run, signoff_settings
from harlo.figures.post import TRANSIENT_MARGIN, RunError, number
from harlo.figures.raw import RawError, read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETLIST_COPY = "netlist.spice"
RECORD = "soa.csv"

# Limits of the SkyWater SKY130 PDK documentation, Device details: 5.0V/10.5V
# NMOS FET, 5.0V/10.5V PMOS FET and MiM capacitor. A transistor's source is
# the diffusion nearer its body's rail at each time point (the lower one of
# an nfet), so the limits do not depend on the order that a netlist writes
# drain and source in.
MOS_LIMITS = {"vgs": 5.5, "vds": 10.5, "vdg": 10.5, "vgd": 5.5, "vsb": 5.5}
MOS_WORDS = {
    "nfet": {"vgs": "|Vgs|", "vds": "|Vds|", "vdg": "gate below drain", "vgd": "gate above drain",
             "vsb": "reverse body bias"},
    "pfet": {"vgs": "|Vgs|", "vds": "|Vds|", "vdg": "gate above drain", "vgd": "gate below drain",
             "vsb": "reverse body bias"},
}
MIM_LIMITS = {"vc": 5.0}
# The res_xhigh_po model's substrate term is clamped at 12 V of substrate
# above body and the kit gives no other bound, so 12 V either way is taken
# as the range that the model was fitted for.
RES_LIMITS = {"vbody": 12.0}
LIMITS = {"nfet": MOS_LIMITS, "pfet": MOS_LIMITS, "mim": MIM_LIMITS, "res": RES_LIMITS}
WORDS = dict(MOS_WORDS, mim={"vc": "|Vc0 - Vc1|"}, res={"vbody": "body to substrate"})

TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "mim": ("c0", "c1"),
             "res": ("r0", "r1", "sub")}
RES_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
          "sky130_fd_pr__cap_mim_m3_1": "mim", "sky130_fd_pr__res_xhigh_po": "res"}
MODELS.update({f"sky130_fd_pr__res_xhigh_po_{width}": "res" for width in RES_WIDTHS})

# The body current of a transistor is its impact ionisation and its gate-induced
# leakage at either diffusion, read from the model's own currents so that no
# charging current enters; below the channel current floor a device counts
# as off and has no ratio.
BODY_PARAMETERS = ("isub", "igidl", "igisl")
CHANNEL_PARAMETER = "id"
CHANNEL_FLOOR = 10e-9

GROUNDS = ("0", "gnd")
VALUE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*")

Device = namedtuple("Device", "name path model kind nets vectors")
Worst = namedtuple("Worst", "device limit value margin stimulus time nets")


class NetlistError(ValueError):
    """The netlist or the deck cannot be read into devices."""


def logical_lines(text):
    """(line number, text) of each card, continuation lines joined and comments dropped."""
    cards = []
    for number_, raw in enumerate(text.split("\n"), 1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number_}: a continuation line with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
        else:
            cards.append((number_, line))
    return cards


def split_card(line):
    """(name as written, lower-case positional tokens after the name, {parameter: value}) of an element card."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token.lower() for token in tokens[1:] if "=" not in token]
    params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
    return tokens[0], positional, params


def parse_netlist(text):
    """{subckt name: (ports, [(line, card)])} of a netlist that holds only subcircuits."""
    subckts, current = {}, None
    for place, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.lower().split()
            if len(tokens) < 2:
                raise NetlistError(f"line {place}: a .subckt card without a name")
            if current is not None:
                raise NetlistError(f"line {place}: .subckt {tokens[1]} inside .subckt {current}")
            current = tokens[1]
            if current in subckts:
                raise NetlistError(f"line {place}: subcircuit {current} is defined twice")
            subckts[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"line {place}: .ends without .subckt")
            current = None
        elif word in (".param", ".end"):
            continue
        elif word.startswith("."):
            raise NetlistError(f"line {place}: the SOA check does not read {word} cards in a netlist")
        elif current is None:
            raise NetlistError(f"line {place}: element {word} stands outside every subcircuit")
        else:
            subckts[current][1].append((place, line))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    if not subckts:
        raise NetlistError("the netlist defines no subcircuit")
    return subckts


def deck_instances(text, subckts):
    """[(instance name, [top-level nodes], subckt name)] of the deck's instances of the netlist's subcircuits."""
    found, in_control = [], False
    # the first line of a deck is its title, whatever it holds
    title, _, body = text.partition("\n")
    for place, line in logical_lines(body):
        place += 1
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        if in_control or not word.startswith("x"):
            continue
        name, positional, _ = split_card(line)
        if positional and positional[-1] in subckts:
            ports = subckts[positional[-1]][0]
            if len(positional) - 1 != len(ports):
                raise NetlistError(f"deck line {place}: {name} gives {len(positional) - 1} nodes to "
                                   f"{positional[-1]}, which has {len(ports)} ports")
            found.append((name.lower(), positional[:-1], positional[-1]))
    if not found:
        raise NetlistError(f"the deck instantiates none of {', '.join(sorted(subckts))}")
    return found


def node_vector(node):
    return None if node in GROUNDS else f"v({node})"


def flatten(subckts, instance, nodes, cell, devices=None, depth=0):
    """The devices under one instance, each with the vector names of its terminals."""
    devices = [] if devices is None else devices
    if depth > 20:
        raise NetlistError(f"subcircuits nest deeper than 20 levels under {instance}")
    ports, cards = subckts[cell]
    mapping = dict(zip(ports, nodes))

    def outer(net):
        if net in GROUNDS:
            return net
        return mapping.get(net, f"{instance}.{net}")

    for place, line in cards:
        kind_letter = line[0].lower()
        name, positional, _ = split_card(line)
        where = f"{cell} line {place} ({name})"
        if kind_letter == "x":
            if len(positional) < 2:
                raise NetlistError(f"{where}: no nodes or model")
            model, nets = positional[-1], positional[:-1]
            if model in subckts:
                if len(nets) != len(subckts[model][0]):
                    raise NetlistError(f"{where}: {len(nets)} nodes for {model}, which has "
                                       f"{len(subckts[model][0])} ports")
                flatten(subckts, f"{instance}.{name.lower()}", [outer(net) for net in nets], model, devices,
                        depth + 1)
                continue
            kind = MODELS.get(model)
            if kind is None:
                raise NetlistError(f"{where}: model {model} is not a device whose limits the SOA check knows")
            if len(nets) != len(TERMINALS[kind]):
                raise NetlistError(f"{where}: {len(nets)} nodes where {model} has {len(TERMINALS[kind])}")
            top = [outer(net) for net in nets]
            devices.append(Device(name, instance, model, kind, dict(zip(TERMINALS[kind], nets)),
                                  dict(zip(TERMINALS[kind], map(node_vector, top)))))
        elif kind_letter in "rc" and len(positional) == 3 and VALUE.fullmatch(positional[2]):
            # wiring resistance and capacitance of an extraction hold no limit
            continue
        else:
            raise NetlistError(f"{where}: element {name} is not a device whose limits the SOA check knows")
    return devices


def devices_of(netlist_text, deck_text):
    subckts = parse_netlist(netlist_text)
    devices = []
    for instance, nodes, cell in deck_instances(deck_text, subckts):
        flatten(subckts, instance, nodes, cell, devices)
    if not devices:
        raise NetlistError("the netlist holds no device")
    return devices


def parameter_vector(device, parameter):
    return f"i(@m.{device.path}.{device.name.lower()}.m{device.model}[{parameter}])"


def parameter_saves(devices):
    """.save cards of every transistor's channel and body currents, beside every node."""
    names = [parameter_vector(device, parameter)[2:-1] for device in devices if device.kind in ("nfet", "pfet")
             for parameter in (CHANNEL_PARAMETER,) + BODY_PARAMETERS]
    return [".save all"] + [f".save {name}" for name in names]


def prepare(deck_text, params=()):
    """The deck's body with every write made to write all saved vectors, and alterparam of params
    before its first analysis."""
    lines, in_control = [], False
    for line in deck_text.split("\n"):
        word = line.strip().split(None, 1)[0].lower() if line.strip() else ""
        if word == ".control":
            in_control = True
            lines.append(line)
            if params:
                lines.extend(f"alterparam {name}={value}" for name, value in params)
                lines.append("reset")
            continue
        if word == ".endc":
            in_control = False
        if in_control and word == "write":
            tokens = line.split()
            if len(tokens) < 2:
                raise CheckError("a write in the deck names no file")
            line = f"write {tokens[1]}"
        lines.append(line)
    if params and not any(line.strip().lower().startswith("alterparam") for line in lines):
        raise CheckError("the deck has no .control section to set parameters in")
    return "\n".join(lines)


def mos_values(kind, d, g, s, b):
    """(quantities, source terminal) at one point; voltages are turned so that an nfet's rules hold a pfet too."""
    sign = 1.0 if kind == "nfet" else -1.0
    ud, ug, us, ub = sign * d, sign * g, sign * s, sign * b
    source = "s"
    if ud < us:
        ud, us, source = us, ud, "d"
    return {"vgs": abs(ug - us), "vds": ud - us, "vdg": ud - ug, "vgd": ug - ud, "vsb": us - ub}, source


def device_values(device, voltages):
    """({quantity: value}, terminal acting as source or None) of a device at one point."""
    if device.kind in ("nfet", "pfet"):
        return mos_values(device.kind, voltages["d"], voltages["g"], voltages["s"], voltages["b"])
    if device.kind == "mim":
        return {"vc": abs(voltages["c0"] - voltages["c1"])}, None
    return {"vbody": max(abs(voltages["r0"] - voltages["sub"]), abs(voltages["r1"] - voltages["sub"]))}, None


def quantity_nets(device, quantity, source):
    """The two nets between which a quantity is held, for the report. The first is the higher one, except for
    |Vgs| with the gate below an nfet's source or above a pfet's."""
    if device.kind == "mim":
        return device.nets["c0"], device.nets["c1"]
    if device.kind == "res":
        return "body", device.nets["sub"]
    drain = "s" if source == "d" else "d"
    first, second = {"vgs": ("g", source), "vds": (drain, source), "vdg": (drain, "g"), "vgd": ("g", drain),
                     "vsb": (source, "b")}[quantity]
    # a pfet's quantities are taken on turned voltages, so its higher net is the other one
    if device.kind == "pfet":
        first, second = second, first
    return device.nets[first], device.nets[second]


def scale_of(vectors):
    """(name, values) of the raw file's scale, or None for an operating point, a file of one point.

    ngspice writes the scale first: time for a transient, the swept source for a dc sweep (v(v-sweep)).
    """
    first = next(iter(vectors))
    if first != "time" and len(vectors[first]) == 1:
        return None
    return first, vectors[first]


class Result:
    """The worst point of every device and limit, and the largest body ratio, over every stimulus."""

    def __init__(self, devices):
        self.devices = devices
        self.worst = {}
        self.body = None
        self.points = 0

    def add(self, stimulus, vectors):
        scale = scale_of(vectors)
        length = len(next(iter(vectors.values())))
        traces = []
        for device in self.devices:
            terminals = {}
            for terminal, vector in device.vectors.items():
                if vector is None:
                    terminals[terminal] = None
                elif vector in vectors:
                    terminals[terminal] = vectors[vector]
                else:
                    raise RawError(f"{stimulus}: no vector {vector} for terminal {terminal} of {device.name}")
            traces.append(terminals)

        for device, terminals in zip(self.devices, traces):
            limits = LIMITS[device.kind]
            for point in range(length):
                voltages = {terminal: 0.0 if trace is None else trace[point] for terminal, trace in terminals.items()}
                values, source = device_values(device, voltages)
                for quantity, value in values.items():
                    margin = limits[quantity] - value
                    key = (device.path, device.name.lower(), quantity)
                    held = self.worst.get(key)
                    if held is None or margin < held.margin:
                        moment = None if scale is None else (scale[0], scale[1][point])
                        self.worst[key] = Worst(device, quantity, value, margin, stimulus, moment,
                                                quantity_nets(device, quantity, source))
        self.add_body(stimulus, vectors, scale, length)
        self.points += length

    def add_body(self, stimulus, vectors, scale, length):
        for device in self.devices:
            if device.kind not in ("nfet", "pfet"):
                continue
            names = [parameter_vector(device, parameter) for parameter in (CHANNEL_PARAMETER,) + BODY_PARAMETERS]
            missing = [name for name in names if name not in vectors]
            if missing:
                raise RawError(f"{stimulus}: no vector {missing[0]}")
            channel, *body = (vectors[name] for name in names)
            for point in range(length):
                if abs(channel[point]) < CHANNEL_FLOOR:
                    continue
                ratio = sum(abs(trace[point]) for trace in body) / abs(channel[point])
                if self.body is None or ratio > self.body[0]:
                    moment = None if scale is None else (scale[0], scale[1][point])
                    self.body = (ratio, device, stimulus, moment, abs(channel[point]))

    def violations(self):
        return [worst for worst in self.worst.values() if worst.margin < 0]

    def margin(self):
        return min(self.worst.values(), key=lambda worst: worst.margin)

    def figures(self):
        if not self.worst:
            raise RunError("no device was checked at any point")
        result = {"soa_margin_v": self.margin().margin, "soa_violations": len(self.violations())}
        for kind in ("nfet", "pfet", "mim", "res"):
            held = [worst.margin for worst in self.worst.values() if worst.device.kind == kind]
            if held:
                result[f"soa_margin_{kind}_v"] = min(held)
        if self.body is not None:
            result["body_ratio_max"] = self.body[0]
        result["soa_devices"] = len(self.devices)
        result["soa_points"] = self.points
        return result


def moment_text(moment):
    if moment is None:
        return "at the operating point"
    name, value = moment
    if name == "time":
        return f"at {value * 1e6:.6g} us"
    return f"at {name} {value:.6g}"


def describe(worst):
    device = worst.device
    first, second = worst.nets
    words = WORDS[device.kind][worst.limit]
    return (f"{device.name} in {device.path} ({device.model}), {words} from {first} to {second}: "
            f"{worst.value:.4g} V against {LIMITS[device.kind][worst.limit]:g} V, margin {worst.margin:.4g} V, "
            f"{worst.stimulus} {moment_text(worst.time)}")


def write_record(path, result):
    rows = sorted(result.worst.values(), key=lambda worst: worst.margin)
    with open(path, "w", newline="") as record:
        writer = csv.writer(record)
        writer.writerow(("device", "instance", "model", "limit", "from", "to", "limit_v", "worst_v", "margin_v",
                         "stimulus", "at"))
        for worst in rows:
            device = worst.device
            writer.writerow((device.name, device.path, device.model, worst.limit, *worst.nets,
                             LIMITS[device.kind][worst.limit], f"{worst.value:.6g}", f"{worst.margin:.6g}",
                             worst.stimulus, moment_text(worst.time)))


def stimulus_arguments(argument):
    """(deck path, [(parameter, value)], label, run folder name) of a DECK[:PARAM=VALUE,...] argument."""
    path, colon, settings = argument.partition(":")
    if not path.strip():
        raise CheckError(f"'{argument}' names no deck")
    params = []
    if colon:
        for setting in settings.split(","):
            name, equals, value = setting.partition("=")
            if not equals or not re.fullmatch(r"[a-z_]\w*", name.strip()) or not VALUE.fullmatch(value.strip()):
                raise CheckError(f"'{argument}' is not DECK:PARAM=VALUE")
            params.append((name.strip(), value.strip()))
    stem = os.path.splitext(os.path.basename(path))[0]
    label = stem + "".join(f" ({name} {value})" for name, value in params)
    folder = stem + "".join(f"_{name}_{value}" for name, value in params)
    return path, params, label, folder


def stimulus_files(place, required=True):
    files = sorted(name for name in os.listdir(place) if name.endswith(".raw"))
    if required and not files:
        raise RawError(f"the run in {place} wrote no raw file")
    return files


def check_rails(vectors, what, supplies, devices, margin=TRANSIENT_MARGIN):
    """Raise RunError when a terminal node of a device lies more than margin outside 0 V to the highest value
    of any supply in the run, as a false solution of the resistor string does; the bench's own sources, such as
    a target level, are not held.

    The rail is the run's highest supply and not the supply at each moment, because a node that floats while
    the supplies ramp up couples some hundred millivolts above them (NR1 of hvamp reaches 1.2 V at VDD = 0.44 V
    in the start-up ramp at ss_cold), while a false solution lies volts away.
    """
    missing = [supply for supply in supplies if supply not in vectors]
    if missing:
        raise RawError(f"{what}: no supply vector {', '.join(missing)}")
    top = max(max(vectors[supply]) for supply in supplies)
    scale = scale_of(vectors)
    held = sorted({vector for device in devices for vector in device.vectors.values() if vector is not None})
    for vector in held:
        trace = vectors.get(vector)
        if trace is None:
            raise RawError(f"{what}: no vector {vector}")
        if math.isfinite(sum(trace)) and min(trace) >= -margin and max(trace) <= top + margin:
            continue
        for point, value in enumerate(trace):
            if not math.isfinite(value) or value < -margin or value > top + margin:
                moment = moment_text(None if scale is None else (scale[0], scale[1][point]))
                raise RunError(f"{what}: {vector} = {value:.6g} V {moment}, more than {margin:g} V outside "
                               f"0 V to {top:.6g} V")


def run_stimuli(arguments, supplies, header, netlist, folder):
    """The Result of every stimulus deck on the netlist, each run in its own folder under folder."""
    with open(netlist) as text:
        netlist_text = text.read()
    shutil.copyfile(netlist, os.path.join(folder, NETLIST_COPY))
    result, folders = None, set()
    for argument in arguments:
        path, params, label, name = stimulus_arguments(argument)
        if name in folders:
            raise CheckError(f"two stimuli would run in one folder {name}")
        folders.add(name)
        deck_text = read_deck(os.path.join(ROOT, path), label)
        devices = devices_of(netlist_text, deck_text)
        if result is None:
            result = Result(devices)
        elif [device[:4] for device in devices] != [device[:4] for device in result.devices]:
            raise NetlistError(f"the {label} deck instantiates other devices than the first deck")
        text = compose(prepare(deck_text, params), header, netlist, parameter_saves(devices))
        place = os.path.join(folder, name)
        # raw files left by an earlier run would be read as this run's
        if os.path.isdir(place):
            for stale in stimulus_files(place, required=False):
                os.remove(os.path.join(place, stale))
        run(text, place, label)
        for raw in stimulus_files(place):
            vectors = read_raw(os.path.join(place, raw), kinds=("real",))
            what = f"{label}/{os.path.splitext(raw)[0]}"
            check_rails(vectors, what, supplies, result.devices)
            result.add(what, vectors)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m harlo.checks.soa")
    parser.add_argument("--supply", action="append", required=True, help="a supply node, for the rail check")
    parser.add_argument("decks", nargs="+", metavar="DECK[:PARAM=VALUE]")
    try:
        options = parser.parse_args(argv)
    except SystemExit:
        return 2
    try:
        settings = signoff_settings()
    except CheckError as error:
        print(f"soa: {error}", file=sys.stderr)
        return 2
    supplies = [f"v({supply.lower()})" for supply in options.supply]

    try:
        os.makedirs(settings["dir"], exist_ok=True)
        result = run_stimuli(options.decks, supplies, settings["header"], settings["netlist"], settings["dir"])
        figures = result.figures()
    except (CheckError, RawError, NetlistError, OSError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"soa: run not valid: {error}", file=sys.stderr)
        return 1

    write_record(os.path.join(settings["dir"], RECORD), result)
    for figure, value in figures.items():
        print(f"{figure} = {number(value)}")
    print(f"soa: worst {describe(result.margin())}")
    for worst in sorted(result.violations(), key=lambda worst: worst.margin):
        print(f"soa: past its limit {describe(worst)}")
    if result.body is not None:
        ratio, device, stimulus, moment, channel = result.body
        print(f"soa: largest body ratio {ratio:.4g} in {device.name} of {device.path} at {channel * 1e6:.4g} uA, "
              f"{stimulus} {moment_text(moment)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
