"""Body current of the kit's 10.5 V devices, fitted to the kit's own ngspice runs.

    python -m harlo.sizing.body            print the fit of body_points.csv
    python -m harlo.sizing.body --refit    rerun benches/kit_body.sp at tt first

ratio(kind, w, l, vds) is the body current over the channel current of a
device at the |vgs| that gives its target current at |vds| = 1 V, fitted as
A V exp(-B / V) with V = |vds| to the points with a ratio of 1e-3 or more; it
holds there and up to 10.5 V. A geometry with fewer than three such points
has no fit, and fit() and ratio() raise for it rather than guess.

The pfet model bins its impact ionisation. With 2 um <= L < 4 um it is absent
for W of about 4 um and more, and several times the channel current for
W = 2 um; the L = 1, 4 and 8 um bins and the nfet bins are smooth. The body
current of pfet 10/2 is the model's gate-induced drain leakage from 8 V up,
and its fit follows the three points from 8.5 to 9.5 V: it holds at the 1 uA
of the bench only, since that leakage scales with W and not with the channel
current.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "benches", "kit_body.sp")
POINTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "body_points.csv")
COMMAND = "python -m harlo.sizing.body --refit"
CORNER = "tt"

# (kind, w um, l um, target current A) as the bench instantiates them
GEOMETRIES = (
    ("nfet", 10.0, 2.0, 1e-6),
    ("nfet", 10.0, 1.0, 1e-6),
    ("pfet", 20.0, 4.0, 1e-5),
    ("pfet", 4.0, 4.0, 1e-6),
    ("pfet", 10.0, 2.0, 1e-6),
    ("pfet", 2.0, 2.0, 1e-6),
)
SWEEP = tuple(3.0 + 0.5 * step for step in range(14))

FLOOR = 1e-3
VDS_MAX = 10.5

COLUMNS = ("kind", "w_um", "l_um", "target_a", "vds_v", "channel_a", "body_a", "ratio", "model_ratio")
Point = namedtuple("Point", COLUMNS)

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_{corner}.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{corner}.spice
.include {kit}/corners/{corner}/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.temp 27
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = r"[-+0-9.eE]+"
POINT_LINE = re.compile(rf"^point (nfet|pfet) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$")


def geometry_key(kind, w, l):
    return kind, round(float(w), 6), round(float(l), 6)


def run_bench(folder, deck=DECK):
    """Run the bench in folder as signoff runs a tt deck; returns its points, complete or not at all."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    kit = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    with open(deck) as text:
        title, body = text.read().split("\n", 1)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as run_deck:
        run_deck.write(title + "\n" + HEADER.format(kit=kit, corner=CORNER) + body)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} with code {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    points = {}
    for line in run.stdout.splitlines():
        found = POINT_LINE.match(line)
        if not found:
            continue
        kind = found[1]
        w, l, target, vds, channel, body_current, model_ratio = (float(value) for value in found.groups()[1:])
        if not all(math.isfinite(value) for value in (channel, body_current, model_ratio)):
            raise RuntimeError(f"ngspice printed a point that is not a number: {line}")
        if not channel > 0:
            raise RuntimeError(f"no channel current in: {line}")
        key = geometry_key(kind, w, l) + (target, round(vds, 6))
        if key in points:
            raise RuntimeError(f"ngspice printed a point twice: {line}")
        points[key] = Point(kind, w, l, target, vds, channel, body_current, body_current / channel, model_ratio)
    order = [geometry_key(kind, w, l) + (target, round(vds, 6)) for kind, w, l, target in GEOMETRIES for vds in SWEEP]
    if set(points) != set(order):
        missing = [key for key in order if key not in points]
        extra = sorted(set(points) - set(order))
        raise RuntimeError(f"incomplete run of {deck}: {len(missing)} points missing, {len(extra)} not asked for; "
                           f"first missing {missing[:3]}, first extra {extra[:3]}")
    return [points[key] for key in order]


def write_points(path, points):
    # write beside the target and rename, so a failure leaves the old file whole
    scratch = path + ".part"
    with open(scratch, "w", newline="") as out:
        out.write(f"# generated by {COMMAND} from benches/kit_body.sp at the {CORNER} corner of sky130A\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(COLUMNS)
        for point in points:
            writer.writerow([point.kind, f"{point.w_um:g}", f"{point.l_um:g}", f"{point.target_a:g}", f"{point.vds_v:g}",
                             f"{point.channel_a:.6g}", f"{point.body_a:.6g}", f"{point.ratio:.6g}", f"{point.model_ratio:.6g}"])
    os.replace(scratch, path)


def refit(path=POINTS, deck=DECK):
    """Run the bench in a temporary folder and write its points to path; returns the points."""
    with tempfile.TemporaryDirectory(prefix="harlo_body_") as folder:
        points = run_bench(folder, deck)
    write_points(path, points)
    return points


def read_points(path):
    with open(path, newline="") as text:
        lines = [(number, line) for number, line in enumerate(text, 1) if line.strip() and not line.startswith("#")]
    if not lines or next(csv.reader([lines[0][1]])) != list(COLUMNS):
        raise ValueError(f"{path}: the first row is not the column names {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise ValueError(f"{path} holds no points: run {COMMAND}")
    return [read_row(path, number, line) for number, line in lines[1:]]


def read_row(path, number, line):
    row = next(csv.reader([line]))
    if len(row) == len(COLUMNS) and row[0] in ("nfet", "pfet"):
        try:
            values = [float(value) for value in row[1:]]
        except ValueError:
            values = []
        if values and all(math.isfinite(value) for value in values) and values[3] > 0 and values[4] > 0:
            return Point(row[0], *values)
    raise ValueError(f"{path} line {number}: not a point: {line.strip()!r}")


FITS = {}


def load(path):
    """Points and fits of path, read again when the file changes."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing: run {COMMAND}")
    stamp = os.stat(path).st_mtime_ns, os.stat(path).st_size
    if path not in FITS or FITS[path][0] != stamp:
        points = read_points(path)
        geometries = {}
        for point in points:
            geometries.setdefault(geometry_key(point.kind, point.w_um, point.l_um), []).append(point)
        FITS[path] = stamp, points, {key: fit_points(rows) for key, rows in geometries.items()}
    return FITS[path][1:]


def fit_points(rows):
    """(A, B) of the least-squares line of ln(ratio / V) against 1 / V, or None with fewer than three points."""
    used = [(1 / point.vds_v, math.log(point.ratio / point.vds_v)) for point in rows if point.ratio >= FLOOR]
    if len(used) < 3:
        return None
    count = len(used)
    mean_x = sum(x for x, y in used) / count
    mean_y = sum(y for x, y in used) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in used) / sum((x - mean_x) ** 2 for x, y in used)
    return math.exp(mean_y - slope * mean_x), -slope


def points(path=POINTS):
    """The measured points, rows of the CSV."""
    return list(load(path)[0])


def fitted(path=POINTS):
    """(kind, w, l) of every geometry with a fit."""
    return [key for key, constants in load(path)[1].items() if constants]


def fit(kind, w, l, path=POINTS):
    """(A, B) of ratio = A V exp(-B / V) for the geometry."""
    fits = load(path)[1]
    key = geometry_key(kind, w, l)
    if key not in fits:
        known = ", ".join(f"{other} {width:g}/{length:g}" for other, width, length in fits)
        raise ValueError(f"no body-current points for {kind} W/L = {w:g}/{l:g} um in {path}; known: {known}")
    if fits[key] is None:
        largest = max(point.ratio for point in load(path)[0] if geometry_key(point.kind, point.w_um, point.l_um) == key)
        raise ValueError(f"{kind} W/L = {w:g}/{l:g} um has fewer than three points with a ratio of {FLOOR:g} or more "
                         f"and no fit; the largest measured ratio is {largest:.3g}")
    return fits[key]


def ratio(kind, w, l, vds, path=POINTS):
    """Body current over channel current at |vds| in V, from the fit."""
    volts = abs(float(vds))
    if not volts <= VDS_MAX:
        raise ValueError(f"|vds| = {volts:g} V is beyond the fitted range of 0 to {VDS_MAX:g} V")
    a, b = fit(kind, w, l, path)
    if volts == 0:
        return 0.0
    return a * volts * math.exp(-b / volts)


def largest_error(kind, w, l, path=POINTS, above=0.01):
    """Largest relative error of the fit against the points with a ratio above `above`, None without such points."""
    key = geometry_key(kind, w, l)
    errors = [abs(ratio(kind, w, l, point.vds_v, path) / point.ratio - 1) for point in load(path)[0]
              if geometry_key(point.kind, point.w_um, point.l_um) == key and point.ratio > above]
    return max(errors, default=None)


def table(path=POINTS):
    volts = (4, 5, 6, 7, 8)
    lines = ["body over channel current in % at |vds|; error: largest of the fit against the points above 1 %",
             f"{'device':<10} {'A':>9} {'B (V)':>8}" + "".join(f"{f'{v} V':>10}" for v in volts) + f"{'error %':>10}"]
    for kind, w, l in load(path)[1]:
        name = f"{kind} {w:g}/{l:g}"
        try:
            a, b = fit(kind, w, l, path)
        except ValueError:
            lines.append(f"{name:<10} no fit")
            continue
        ratios = "".join(f"{100 * ratio(kind, w, l, v, path):10.3g}" for v in volts)
        error = largest_error(kind, w, l, path)
        lines.append(f"{name:<10} {a:9.4g} {b:8.3f}{ratios}" + (f"{100 * error:10.2f}" if error is not None else f"{'-':>10}"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harlo.sizing.body")
    parser.add_argument("--refit", action="store_true", help=f"rerun {os.path.relpath(DECK, ROOT)} at {CORNER} first")
    args = parser.parse_args(argv)
    try:
        if args.refit:
            start = time.monotonic()
            count = len(refit())
            print(f"wrote {count} points to {os.path.relpath(POINTS, ROOT)} in {time.monotonic() - start:.1f} s")
        print(table())
    except (RuntimeError, ValueError) as error:
        print(f"harlo.sizing.body: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
