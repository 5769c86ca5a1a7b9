"""C0 to C1 capacitance of an extracted MiM cell against the kit device (ngspice).

    python -m harlo.checks.capacitance NETLIST.spice [SECTION ...]

Runs benches/harlo_mim.sp with the kit's models of each named section of
sky130.lib.spice (default tt, hh, ll) and the extracted netlist, and prints
the figures of each run as 'SECTION NAME = VALUE'.
"""

import os
import re
import subprocess
import sys
import tempfile

BENCH = os.path.join(os.path.dirname(__file__), "..", "..", "benches", "harlo_mim.sp")

# sections of the kit's sky130.lib.spice; the MiM model reads only the
# capacitor corner, which tt, hh and ll set to nominal, high and low
SECTIONS = {"tt": "nominal", "hh": "high", "ll": "low"}
FIGURES = ("c_cell_pf", "c_kit_pf", "c_ratio")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def library(section):
    if section not in SECTIONS:
        raise ValueError(f"unknown model section '{section}', expected one of {', '.join(SECTIONS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise RuntimeError(f"no model library at {path}")
    return path


def deck(text, section, netlists=()):
    """The bench with the kit's models and the netlists put in after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("a deck needs a title line")
    extra = [f".lib {library(section)} {section}"]
    for path in netlists:
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no netlist {path}")
        extra.append(f".include {os.path.abspath(path)}")
    return "\n".join(lines[:1] + extra + lines[1:]) + "\n"


def figures(output):
    """{name: value} of the 'name = number' lines that ngspice printed."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(rf"\s*([a-z]\w*)\s*=\s*({NUMBER})\s*", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def simulate(text, section, netlists=(), names=FIGURES):
    """Run one deck in a folder of its own and return its figures; every name must be printed."""
    source = deck(text, section, netlists)
    with tempfile.TemporaryDirectory(prefix="harlo_mim_") as work:
        with open(os.path.join(work, ".spiceinit"), "w") as init:
            init.write(SPICEINIT)
        with open(os.path.join(work, "deck.sp"), "w") as out:
            out.write(source)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True,
                             text=True, timeout=600)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed at {section}:\n{log[-2000:]}")
    found = figures(run.stdout)
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)} at {section}")
    return found


def measure(netlist, sections=tuple(SECTIONS), bench=BENCH):
    with open(bench) as text:
        body = text.read()
    return {section: simulate(body, section, (netlist,)) for section in sections}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m harlo.checks.capacitance NETLIST.spice [SECTION ...]", file=sys.stderr)
        return 2
    try:
        results = measure(argv[0], tuple(argv[1:]) or tuple(SECTIONS))
    except (ValueError, RuntimeError, OSError) as error:
        print(f"error  {error}", file=sys.stderr)
        return 1
    for section, found in results.items():
        for name in FIGURES:
            print(f"{section} {name} = {found[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
