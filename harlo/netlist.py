"""SPICE writer for the HARLO templates and primitives.

Device lines carry the kit's model name and the sizes that Magic extracts
from the drawn layout: w is the width of one finger, l the gate length, and
the fingers of a template, each a separate device in the extraction, are
written as m parallel copies.
"""

from .primitives import dnwring
from .templates import mim, mos


def fmt(value):
    """A size in um, written with no more digits than it needs."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.count = {}

    def _next(self, prefix):
        index = self.count.get(prefix, 0)
        self.count[prefix] = index + 1
        return f"{prefix}{index}"

    def mos(self, kind, d, g, s, b, w, l, nf=1, name=None):
        mos.check_params(kind, w, l, nf)
        name = name or self._next("XM")
        self.lines.append(
            f"{name} {d} {g} {s} {b} {mos.MODELS[kind]} w={fmt(w)} l={fmt(l)} nf=1 m={nf}")
        return name

    def mim(self, c0, c1, w, l, plates=1, name=None):
        mim.check_params(w, l, plates)
        name = name or self._next("XC")
        self.lines.append(f"{name} {c0} {c1} {mim.MODEL} w={fmt(w)} l={fmt(l)} m={plates}")
        return name

    def text(self):
        body = "\n".join(self.lines)
        ports = " ".join(self.ports)
        return f".subckt {self.name} {ports}\n{body}\n.ends {self.name}\n" if body else \
            f".subckt {self.name} {ports}\n.ends {self.name}\n"


def transistor(kind, w, l, nf):
    """The ringed transistor cell: ports D G S B."""
    sub = Subckt(mos.cell_name(kind, w, l, nf), ("D", "G", "S", "B"))
    sub.mos(kind, "D", "G", "S", "B", w, l, nf)
    return sub


def isolated(w, l, nf):
    """The nfet in its deep n-well ring: ports D G S B W, the body on B."""
    sub = Subckt(dnwring.isolated_name(w, l, nf), ("D", "G", "S", "B", "W"))
    sub.mos("nfet", "D", "G", "S", "B", w, l, nf)
    return sub


def capacitor(w, l, plates):
    """The ringed capacitor cell: ports C0 C1 B."""
    sub = Subckt(mim.cell_name(w, l, plates), ("C0", "C1", "B"))
    sub.mim("C0", "C1", w, l, plates)
    return sub


def write(path, subckts, title=None):
    with open(path, "w") as out:
        out.write(f"* {title or 'HARLO netlist'}\n")
        for sub in subckts:
            out.write(sub.text())
    return path
