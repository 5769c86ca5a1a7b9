"""Write benches/harlo_pas.sp from the size grid: python -m benches.pas_deck > benches/harlo_pas.sp"""

import sys

from harlo import netlist, sizes
from harlo.templates import mim, res

STRING = "D A A A A A B A A A A A D"


def chain(prefix, low, high, segments, body, model, length):
    """Kit devices of one unit in series from low to high, each segment's body on body."""
    nodes = [low] + [f"{prefix}_{j}" for j in range(1, segments)] + [high]
    return [f"x{prefix}_{j} {a} {b} {body} {model} l={netlist.fmt(length)}"
            for j, (a, b) in enumerate(zip(nodes, nodes[1:]))]


def deck():
    lines = [
        "HARLO passive cells against the kit devices of the same size",
        "* written by benches/pas_deck.py from the size grid in harlo/sizes.py",
        "",
        "* resistor units: 1 V from R0 to R1 with R1 and the body on ground; each",
        "* current through its own 0 V sense source",
        "vone one 0 1",
    ]
    for k, (w, l, segments, well) in enumerate(sizes.RESISTORS, start=1):
        lines.append(f"xr{k} one r{k} 0 {netlist.resistor(w, l, segments, well).name}")
        lines.append(f"vr{k} r{k} 0 0")
        lines += chain(f"q{k}", "one", f"q{k}", segments, "0", res.model(w), l / segments)
        lines.append(f"vq{k} q{k} 0 0")

    lines += [
        "",
        "* capacitors: C0 driven at 1 kHz, C1 held at 0 V through a sense source, so",
        "* only the C0 to C1 capacitance carries current through it",
        "vac drive 0 dc 0 ac 1",
    ]
    for k, (w, l, plates) in enumerate(sizes.CAPACITORS, start=1):
        lines.append(f"xc{k} drive c{k} 0 {netlist.capacitor(w, l, plates).name}")
        lines.append(f"vc{k} c{k} 0 0")
        lines.append(f"xd{k} drive d{k} {mim.MODEL} w={netlist.fmt(w)} l={netlist.fmt(l)} m={plates}")
        lines.append(f"vd{k} d{k} 0 0")

    strings = [size for size in sizes.ARRAYS if size[3] == STRING and size[4]]
    if len(strings) != 1:
        raise RuntimeError(f"the size grid holds {len(strings)} arrays of pattern '{STRING}' in wells")
    w, l, segments, pattern, wells = strings[0]
    taps = " ".join(f"ta{j}" for j in range(1, 10))
    lines += [
        "",
        "* hvamp's feedback string: 9 V on A10, A0 and B1 joined at fb, B0 and the",
        "* dummies on ground; the kit string beside it with each unit's body on its",
        "* lower end",
        "vtop top 0 9",
        f"xa fb {taps} top 0 fb 0 0 {netlist.array(w, l, segments, pattern, wells).name}",
    ]
    ends = ["0", "fbk"] + [f"tk{j}" for j in range(1, 10)] + ["top"]
    for unit, (low, high) in enumerate(zip(ends, ends[1:]), start=1):
        lines += chain(f"u{unit}", low, high, segments, low, res.model(w), l / segments)

    count_r, count_c = len(sizes.RESISTORS), len(sizes.CAPACITORS)
    lines += ["", ".control", "set num_threads=1", "op", f"let res = vector({count_r})"]
    lines += [f"let res[{k - 1}] = i(vr{k}) / i(vq{k})" for k in range(1, count_r + 1)]
    lines += [
        "let res_ratio_min = vecmin(res)",
        "let res_ratio_max = vecmax(res)",
        "let rr_gain = v(top) / v(fb)",
        "let rr_gain_err_pct = 100 * (rr_gain / (v(top) / v(fbk)) - 1)",
        'echo "res_ratio_min = $&res_ratio_min"',
        'echo "res_ratio_max = $&res_ratio_max"',
        'echo "rr_gain = $&rr_gain"',
        'echo "rr_gain_err_pct = $&rr_gain_err_pct"',
        "print res",
        "ac lin 1 1k 1k",
        f"let cap = vector({count_c})",
    ]
    lines += [f"let cap[{k - 1}] = mag(i(vc{k})) / mag(i(vd{k}))" for k in range(1, count_c + 1)]
    lines += [
        "let cap_ratio_min = vecmin(cap)",
        "let cap_ratio_max = vecmax(cap)",
        'echo "cap_ratio_min = $&cap_ratio_min"',
        'echo "cap_ratio_max = $&cap_ratio_max"',
        "print cap",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
