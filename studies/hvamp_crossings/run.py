import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor

USAGE = "usage: python studies/hvamp_crossings/run.py PROJECT_ROOT [OUTPUT]"
COPIED = ("benches", "blocks", "harlo", "signoff")
BENCHES = ("dc", "loop")
RUNS_AT_ONCE = 3
VDDHV = 10.0

# (name, process, vdd, temp, res, cap, ibias); res and cap None are typical
CROSSINGS = (
    ("ss_cold_rc_typical", "ss", 3.0, -40, None, None, 1.0e-6),
    ("ff_hot_vdd_low", "ff", 3.0, 125, None, None, 1.0e-6),
    ("ff_hot_rc_high", "ff", 3.6, 125, "high", "high", 1.0e-6),
    ("ss_cold_rc_low", "ss", 3.0, -40, "low", "low", 1.0e-6),
    ("res_high_cap_low_cold_ibias_nominal", "tt", 3.3, -40, "high", "low", 1.0e-6),
    ("tt_ibias_low", "tt", 3.3, 27, None, None, 0.8e-6),
    ("tt_ibias_high", "tt", 3.3, 27, None, None, 1.2e-6),
)

DC_LINE = re.compile(r"^dc (\S+) ibias=(\S+): (.*)$", re.M)
LOOP_LINE = re.compile(r"^loop (\S+) vout=(\S+): (.*)$", re.M)
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


def rows(root):
    """The rows that read the dc and loop benches at every corner, from the limits file and the configuration."""
    found = []
    for name in ("signoff/hvamp.limits.toml", "signoff/hvamp.toml"):
        with open(os.path.join(root, name), "rb") as stream:
            found += tomllib.load(stream).get("spec", [])
    # rows over mismatch samples, stretch rows and rows tied to named corners
    # do not apply to a single run at a crossing
    return [row for row in found
            if row["figure"].split(".")[0] in BENCHES
            and "samples" not in row and not row.get("stretch") and "corners" not in row]


def corner_table(crossing):
    name, process, vdd, temp, res, cap, ibias = crossing
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if res:
        lines += [f'res = "{res}"', f'cap = "{cap}"']
    lines.append(f"params = {{vddhv = {VDDHV}, ibias = {ibias:.2e}}}")
    return "\n".join(lines) + "\n"


def simulate(copy, crossing, bench):
    name, ibias = crossing[0], crossing[6]
    out = os.path.join("build", "crossings", f"{name}.{bench}")
    # one core each, so that no more than RUNS_AT_ONCE ngspice processes run
    command = ["signoff", "sim", "scratch/crossings.toml", bench, "--corner", name, "--schematic",
               "--samples", "0", "-j", "1", "--out", out]
    # The iddhv_ibias_high row adds a dc run at IBIAS 1.2 uA to every corner;
    # --at holds the dc bench to the crossing's own IBIAS, in one run.
    if bench == "dc":
        command += ["--at", f"ibias={ibias:g}"]
    run = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=3600)
    return run.stdout + run.stderr


def figures(bench, crossing, text):
    """{(figure, vout or None): value text} that a run printed for the crossing."""
    found = {}
    if bench == "dc":
        for name, ibias, rest in DC_LINE.findall(text):
            if name == crossing[0] and float(ibias) == crossing[6]:
                found.update({(figure, None): value for figure, value in FIGURE.findall(rest)})
    else:
        for name, vout, rest in LOOP_LINE.findall(text):
            if name == crossing[0]:
                found.update({(figure, float(vout)): value for figure, value in FIGURE.findall(rest)})
    return found


def judge(row, value):
    """(limit text, 'pass' or 'miss') of one value against one row; no value is a miss."""
    limit = " ".join(text for text in (f">={row['min']:g}" if "min" in row else "",
                                       f"<={row['max']:g}" if "max" in row else "") if text)
    if value is None:
        return limit, "miss"
    number = float(value)
    held = number == number
    if "min" in row:
        held = held and number >= row["min"]
    if "max" in row:
        held = held and number <= row["max"]
        # signoff fails a lone max that is met only by a negative value
        if "min" not in row and number < 0:
            held = False
    return limit, "pass" if held else "miss"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print(USAGE, file=sys.stderr)
        return 2
    root = os.path.abspath(argv[0])
    output = argv[1] if len(argv) == 2 else os.path.join(root, "studies", "hvamp_crossings", "results.txt")
    # The copy is the committed tree at HEAD, so that the results belong to
    # one commit and not to whatever is being edited in the work tree.
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                            check=True).stdout.strip()
    work = tempfile.mkdtemp(prefix="hvamp_crossings.")
    copy = os.path.join(work, "project")
    os.makedirs(copy)
    archive = subprocess.run(["git", "archive", "--format=tar", commit, *COPIED], cwd=root, capture_output=True,
                             check=True).stdout
    subprocess.run(["tar", "-x", "-C", copy], input=archive, check=True)
    print(f"run folder: {work}, commit {commit}", file=sys.stderr)
    judged = rows(copy)
    if not judged:
        print("run.py: no row of the specification reads the dc or loop bench", file=sys.stderr)
        return 1

    # scratch configuration: the project's own with the crossings as corners
    with open(os.path.join(copy, "signoff", "hvamp.toml")) as stream:
        configuration = stream.read()
    os.makedirs(os.path.join(copy, "scratch"))
    with open(os.path.join(copy, "scratch", "crossings.toml"), "w") as stream:
        stream.write(configuration + "".join(corner_table(crossing) for crossing in CROSSINGS))

    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        texts = dict(zip(((crossing[0], bench) for crossing, bench in jobs),
                         pool.map(lambda job: simulate(copy, *job), jobs)))

    lines = [f"# generated by python studies/hvamp_crossings/run.py {argv[0]} at commit {commit}; dc and loop",
             f"# benches through signoff sim on the schematic, VDDHV {VDDHV} V at every crossing",
             "# crossing process vdd_v temp_c res cap ibias_ua"]
    for name, process, vdd, temp, res, cap, ibias in CROSSINGS:
        lines.append(f"# {name} {process} {vdd} {temp} {res or 'typical'} {cap or 'typical'} {ibias * 1e6:.1f}")
    lines.append("# crossing figure value limit result")
    failed = False
    for crossing in CROSSINGS:
        name = crossing[0]
        found = {bench: figures(bench, crossing, texts[(name, bench)]) for bench in BENCHES}
        for bench in BENCHES:
            if not found[bench]:
                print(texts[(name, bench)], file=sys.stderr)
                print(f"run.py: the {bench} bench gave no figures at {name}", file=sys.stderr)
                failed = True
        for row in judged:
            bench, figure = row["figure"].split(".")
            levels = row.get("at", {}).get("vout")
            for vout in ([None] if levels is None else levels):
                value = found[bench].get((figure, None if vout is None else float(vout)))
                limit, result = judge(row, value)
                label = row["figure"] if vout is None else f"{row['figure']}@vout={vout}"
                lines.append(f"{name} {label} {value if value is not None else 'none'} {limit} {result}")
                if result == "miss":
                    print(f"run.py: {name} misses row {row['name']}: {label} = {value}, limit {limit}",
                          file=sys.stderr)
    with open(output, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"wrote {output}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
