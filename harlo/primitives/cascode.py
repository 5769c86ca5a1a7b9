"""Cascode stack: a lower device (S, GL) and an upper device (GU, D) in series through M.

With equal widths each stack is a lower and an upper finger on one diffusion,
sharing an uncontacted node, and neighbouring stacks run in opposite
directions so that they share their source and drain columns. With unequal
widths the lower and the upper device are two diffusions of one row, joined
by M on a met2 bus. S is the rail and ties the end dummies.
"""

from ..tech.rules import DEVICE
from ..templates import mos
from ..templates.names import length_name
from . import guarded, row
from .guarded import RING_KIND

PORTS = ("D", "GU", "GL", "S", "B")


def check_params(kind, w_low, l_low, w_up, l_up, nf):
    """Refuse what cannot be drawn; returns (w_low, l_low, w_up, l_up) in nm."""
    if kind not in mos.MODELS:
        raise ValueError(f"unknown transistor kind {kind!r}, expected nfet or pfet")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf must be a whole number of stacks of at least 1, got {nf!r}")
    limit = DEVICE["nf_max"]
    if 2 * nf > limit:
        raise ValueError(f"{2 * nf} fingers are above the {limit} a row draws")
    w_low_nm, l_low_nm, _ = mos.check_params(kind, w_low, l_low, nf)
    w_up_nm, l_up_nm, _ = mos.check_params(kind, w_up, l_up, nf)
    return w_low_nm, l_low_nm, w_up_nm, l_up_nm


def cell_name(kind, w_low, l_low, w_up, l_up, nf):
    check_params(kind, w_low, l_low, w_up, l_up, nf)
    return (f"harlo_cascode_{kind[0]}_w{length_name(w_low)}_l{length_name(l_low)}"
            f"_w{length_name(w_up)}_l{length_name(l_up)}_nf{nf}")


def one_diffusion(kind, w_low, l_low, w_up, l_up, nf):
    """True when both devices share one diffusion, each stack with its own internal node."""
    w_low_nm, _, w_up_nm, _ = check_params(kind, w_low, l_low, w_up, l_up, nf)
    return w_low_nm == w_up_nm


def stacked_island(w_nm, l_low, l_up, nf):
    fingers = []
    columns = ["S"]
    for k in range(nf):
        if k % 2 == 0:
            fingers += [("GL", l_low), ("GU", l_up)]
            columns += [None, "D"]
        else:
            fingers += [("GU", l_up), ("GL", l_low)]
            columns += [None, "S"]
    return row.Island(w_nm, fingers, columns)


def split_islands(w_low, l_low, w_up, l_up, nf):
    lower = row.Island(w_low, [("GL", l_low)] * nf, ["S" if k % 2 == 0 else "M" for k in range(nf + 1)])
    upper = row.Island(w_up, [("GU", l_up)] * nf, ["M" if k % 2 == 0 else "D" for k in range(nf + 1)])
    return [lower, upper]


def draw(layout, kind, w_low, l_low, w_up, l_up, nf):
    """The stack in its ring: D, GU and GL on met2 buses, S on the met1 bar, B on the ring."""
    w_low_nm, l_low_nm, w_up_nm, l_up_nm = check_params(kind, w_low, l_low, w_up, l_up, nf)
    name = cell_name(kind, w_low, l_low, w_up, l_up, nf)
    if w_low_nm == w_up_nm:
        islands = [stacked_island(w_low_nm, l_low_nm, l_up_nm, nf)]
        buses = ("D", "GU", "GL")
    else:
        islands = split_islands(w_low_nm, l_low_nm, w_up_nm, l_up_nm, nf)
        buses = ("M", "D", "GU", "GL")
    device = row.draw(layout, name + "_dev", kind, islands, "S", buses, end_dummies=True)
    fit = guarded.fit_ring(layout, device, guarded.CORE_LAYERS + ("met2",))
    return guarded.ringed(layout, name, RING_KIND[kind], device, fit, "M0", ("D", "GU", "GL", "S"))[0]
