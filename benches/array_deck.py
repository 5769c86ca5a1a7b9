"""Write benches/harlo_array.sp from the size grid: python -m benches.array_deck > benches/harlo_array.sp"""

import sys

from benches.pas_deck import chain
from harlo import netlist, sizes
from harlo.primitives import rrarray
from harlo.templates import res


def legs(index, size):
    """Deck lines of one array's legs and their kit chains, and the sense sources (array, kit) of each leg."""
    w, l, segments, pattern, wells = size
    counts = rrarray.legs(rrarray.parse_pattern(pattern))
    ports = {"DUM": "0", "B": "0"}
    for leg, count in counts.items():
        for j in range(count + 1):
            ports[f"{leg}{j}"] = "one" if j == count else f"g{index}{leg.lower()}{j}"
    cell = netlist.array(w, l, segments, pattern, wells)
    lines = [f"xg{index} {' '.join(ports[port] for port in cell.ports)} {cell.name}"]
    lines += [f"vg{index}{leg.lower()} g{index}{leg.lower()}0 0 0" for leg in counts]
    sources = []
    for leg, count in counts.items():
        name = f"{index}{leg.lower()}"
        ends = [f"k{name}{j}" for j in range(count)] + ["one"]
        for unit, (low, high) in enumerate(zip(ends, ends[1:]), start=1):
            body = low if wells else "0"
            lines += chain(f"k{name}{unit}", low, high, segments, body, res.model(w), l / segments)
        lines.append(f"vk{name} k{name}0 0 0")
        sources.append((f"vg{name}", f"vk{name}"))
    return lines, sources


def deck():
    if not sizes.ARRAYS:
        raise RuntimeError("the size grid holds no resistor-ratio array")
    lines = [
        "HARLO resistor-ratio arrays, leg by leg, against kit chains of their units",
        "* written by benches/array_deck.py from the size grid in harlo/sizes.py",
        "",
        "* 1 V on the top end of each leg and X0 on ground through its own 0 V sense",
        "* source, so each unit's R0 is its lower end; DUM and B on ground; beside",
        "* each leg a kit chain of its units, each unit's body on its lower end when",
        "* the array has wells and on ground otherwise",
        "vone one 0 1",
    ]
    arrays = []
    for index, size in enumerate(sizes.ARRAYS, start=1):
        array_lines, sources = legs(index, size)
        lines += array_lines
        arrays.append(sources)

    # every leg over its kit chain, then the error of each pair of legs of one
    # array; the figure is the pair error furthest from zero, with its sign
    count = sum(len(sources) for sources in arrays)
    lines += ["", ".control", "set num_threads=1", "op", f"let leg = vector({count})"]
    pairs = []
    first = 0
    for sources in arrays:
        for k, (cell_source, kit_source) in enumerate(sources):
            lines.append(f"let leg[{first + k}] = i({cell_source}) / i({kit_source})")
        pairs += [(first + a, first + b) for a in range(len(sources)) for b in range(a + 1, len(sources))]
        first += len(sources)
    if not pairs:
        raise RuntimeError("no array of the size grid has two legs")
    lines.append(f"let pair = vector({len(pairs)})")
    lines += [f"let pair[{k}] = 100 * (leg[{a}] / leg[{b}] - 1)" for k, (a, b) in enumerate(pairs)]
    lines += [
        "let leg_ratio_min = vecmin(leg)",
        "let leg_ratio_max = vecmax(leg)",
        "let high = vecmax(pair)",
        "let low = vecmin(pair)",
        "let leg_err_pct = high * (high ge -low) + low * (high lt -low)",
        'echo "leg_ratio_min = $&leg_ratio_min"',
        'echo "leg_ratio_max = $&leg_ratio_max"',
        'echo "leg_err_pct = $&leg_err_pct"',
        "print leg",
        "print pair",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(deck())
