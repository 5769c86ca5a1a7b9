import os
import re
import shutil
import struct
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_deck(tmp_path, root, built, deck, cells, params=(), replaced=None, drop=()):
    """Run a bench deck at tt on the written netlists of cells, some replaced by a case; returns figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    shutil.copy(os.path.join(pdk, "sky130A", "libs.tech", "combined", "spinit"), tmp_path / ".spiceinit")
    with open(os.path.join(root, deck)) as text:
        title, body = text.read().split("\n", 1)
    swapped = set()
    if replaced:
        with open(os.path.join(CASES, replaced)) as case:
            swapped = set(re.findall(r"^\.subckt (\S+)", case.read(), re.M))
    lines = [title, f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    lines += [f".param {name}={value}" for name, value in params]
    for name in cells:
        if name not in swapped and name not in drop:
            lines.append(f".include {built}/spice/{name}.spice")
    if replaced:
        lines.append(f".include {os.path.join(CASES, replaced)}")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run, {name: float(value) for name, value in figures.items()}


def deck_cells(root, deck):
    """The HARLO cells that a bench deck instantiates, in deck order."""
    with open(os.path.join(root, deck)) as text:
        return re.findall(r"^x\w+ (?:\S+ )+(harlo_\S+)$", text.read(), re.M)


def deck_matches(root, deck, written):
    """True when the committed deck is the text that its generator writes now."""
    with open(os.path.join(root, deck)) as text:
        return text.read() == written


EXTRACTED = {}


def extract(root, name):
    """Magic's extraction of a built cell by signoff, with wiring resistance and capacitance, once per cell."""
    if name not in EXTRACTED:
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not on PATH")
        run = subprocess.run(["signoff", "extract", "signoff/harlo.toml", name], cwd=root,
                             capture_output=True, text=True, timeout=600)
        assert run.returncode == 0, run.stdout + run.stderr
        with open(os.path.join(root, "build", "extracted", name + ".spice")) as extracted:
            EXTRACTED[name] = extracted.read()
    return EXTRACTED[name]


def floating_nodes(text, ports):
    """Nodes of the R, C and X lines that are neither a port nor a piece of one (PORT__...)."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() not in "RCX":
            continue
        if words[0][0].upper() == "X":
            model = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ValueError(f"no kit model on the line '{line}'")
            words = words[:model]
        else:
            words = words[:3]
        nodes.update(words[1:])
    return {node for node in nodes if re.sub(r"__.*$", "", node) not in ports and node != "0"}


def write_raw(path, vectors, kind="real", binary=True):
    """An ngspice raw file of {name: values}, the first vector being the scale; complex data is binary only."""
    names = list(vectors)
    points = len(vectors[names[0]])
    plot = "AC Analysis" if kind == "complex" else "Transient Analysis" if names[0] == "time" else "Operating Point"
    lines = ["Title: * hvamp bench", f"Plotname: {plot}", f"Flags: {kind}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        if index == 0 and kind == "complex":
            unit = "frequency"
        else:
            unit = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{unit}")
    header = "\n".join(lines) + "\n"

    if kind == "complex":
        values = [part for point in range(points) for name in names
                  for part in (complex(vectors[name][point]).real, complex(vectors[name][point]).imag)]
    else:
        values = [float(vectors[name][point]) for point in range(points) for name in names]
    if binary:
        path.write_bytes((header + "Binary:\n").encode() + struct.pack(f"<{len(values)}d", *values))
    elif kind == "complex":
        raise ValueError("the ascii form is written for real data only")
    else:
        body = []
        for point in range(points):
            body.append(f" {point}\t{vectors[names[0]][point]:.15e}")
            body += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
            body.append("")
        path.write_text(header + "Values:\n" + "\n".join(body) + "\n")
    return path
