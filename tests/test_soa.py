import csv
import os
import re
import shutil

import pytest

from harlo.checks import soa
from harlo.checks.deck import CheckError
from harlo.figures.post import RunError
from harlo.figures.raw import RawError, read_raw

from tools import CASES, write_raw

BENCH = "tests/cases/soa_bench.sp"
SUPPLY = "v(hi)"
SUPPLY_LEVEL = 12.5
MIRROR = 11.0
NFET_NODES = ("nd", "ng", "ns", "nb")
PFET_NODES = ("pd", "pg", "ps", "pb")
KINDS = {"xmn": "nfet", "xmp": "pfet", "xc1": "mim", "xr1": "res"}
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def case_text(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def tables(name):
    """{section: {column: [values]}} of a waveform file of tests/cases."""
    sections, current, columns = {}, None, None
    for line in case_text(name).splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if line.startswith("["):
            current = sections[line.strip("[]")] = {}
            columns = None
        elif columns is None:
            columns = line.split()
            current.update((column, []) for column in columns)
        else:
            values = line.split()
            assert len(values) == len(columns), line
            for column, value in zip(columns, values):
                current[column].append(float(value))
    return sections


def cell_devices(netlist="soa_cell.spice"):
    return soa.devices_of(case_text(netlist), case_text("soa_bench.sp"))


def waveforms(devices, columns):
    """Raw-file vectors of a bench: the supply, every device node at 0 V, every transistor at 1 uA with no
    body current, and the columns given over them (a node by name, a current as DEVICE:PARAMETER)."""
    length = len(next(iter(columns.values())))
    vectors = {"time": list(columns["time"])} if "time" in columns else {}
    vectors[SUPPLY] = [SUPPLY_LEVEL] * length
    for device in devices:
        for vector in device.vectors.values():
            if vector is not None:
                vectors.setdefault(vector, [0.0] * length)
        if device.kind in ("nfet", "pfet"):
            for parameter in (soa.CHANNEL_PARAMETER,) + soa.BODY_PARAMETERS:
                rest = 1e-6 if parameter == soa.CHANNEL_PARAMETER else 0.0
                values = columns.get(f"{device.name.lower()}:{parameter}", [rest] * length)
                vectors[soa.parameter_vector(device, parameter)] = list(values)
    for column, values in columns.items():
        if column != "time" and ":" not in column:
            vectors[f"v({column})"] = list(values)
    return vectors


def check(tmp_path, devices, stimuli, supplies=(SUPPLY,)):
    """The Result of stimuli [(label, vectors)], each written as a raw file and read back as run_stimuli
    reads its runs."""
    result = soa.Result(devices)
    for label, vectors in stimuli:
        path = write_raw(tmp_path / f"{label}.raw", vectors)
        read = read_raw(str(path), kinds=("real",))
        soa.check_rails(read, label, list(supplies), devices)
        result.add(label, read)
    return result


def record_rows(tmp_path, result):
    path = tmp_path / "soa.csv"
    soa.write_record(str(path), result)
    with open(path, newline="") as record:
        return list(csv.DictReader(record))


# every limit, just past and just inside

def limit_cases():
    cases = []
    for line in case_text("soa_limits.txt").splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        case, device, quantity, margin, past, *settings = words
        nodes = {name: float(value) for name, value in (setting.split("=") for setting in settings)}
        past = [] if past == "-" else past.split(",")
        if device == "mos":
            nfet = {name: nodes.get(name, 0.0) for name in NFET_NODES}
            mirrored = {p: MIRROR - nfet[n] for n, p in zip(NFET_NODES, PFET_NODES)}
            cases.append(pytest.param("xmn", nfet, quantity, float(margin), past, id=f"{case}-nfet"))
            cases.append(pytest.param("xmp", mirrored, quantity, float(margin), past, id=f"{case}-pfet"))
        else:
            name = {"mim": "xc1", "res": "xr1"}[device]
            cases.append(pytest.param(name, nodes, quantity, float(margin), past, id=case))
    return cases


@pytest.mark.parametrize("device, nodes, quantity, margin, past", limit_cases())
def test_limit(tmp_path, device, nodes, quantity, margin, past):
    devices = cell_devices()
    result = check(tmp_path, devices, [("op", waveforms(devices, {name: [value] for name, value in nodes.items()}))])
    figures = result.figures()
    assert result.worst[("xdut", device, quantity)].margin == pytest.approx(margin, abs=1e-9)
    assert figures["soa_margin_v"] == pytest.approx(margin, abs=1e-9)
    assert figures[f"soa_margin_{KINDS[device]}_v"] == pytest.approx(margin, abs=1e-9)
    assert figures["soa_violations"] == len(past)
    assert sorted((worst.device.name.lower(), worst.limit) for worst in result.violations()) == \
        sorted((device, limit) for limit in past)


@pytest.mark.parametrize("device, nodes, words", [
    ("xmn", {"nd": 10.51, "ns": 0.3}, "gate below drain"),
    ("xmp", {"pd": MIRROR - 10.51, "pg": MIRROR, "ps": MIRROR - 0.3, "pb": MIRROR}, "gate above drain"),
])
def test_gate_to_drain_limit_words(tmp_path, device, nodes, words):
    devices = cell_devices()
    result = check(tmp_path, devices, [("op", waveforms(devices, {name: [value] for name, value in nodes.items()}))])
    worst = result.margin()
    assert (worst.device.name.lower(), worst.limit) == (device, "vdg")
    assert words in soa.describe(worst)


# the worst of two

@pytest.mark.parametrize("section, worse, other", [("nfet_worse", "xmn", "xc1"), ("mim_worse", "xc1", "xmn"),
                                                   ("nfet_over_pfet", "xmn", "xmp"),
                                                   ("pfet_over_nfet", "xmp", "xmn")])
def test_worst_of_two_devices(tmp_path, section, worse, other):
    devices = cell_devices()
    result = check(tmp_path, devices, [(section, waveforms(devices, tables("soa_order.txt")[section]))])
    figures = result.figures()
    assert result.margin().device.name.lower() == worse
    assert figures["soa_margin_v"] == pytest.approx(-0.2, abs=1e-9)
    assert figures[f"soa_margin_{KINDS[worse]}_v"] == pytest.approx(-0.2, abs=1e-9)
    assert figures[f"soa_margin_{KINDS[other]}_v"] == pytest.approx(-0.1, abs=1e-9)
    assert figures["soa_violations"] == 2

    rows = record_rows(tmp_path, result)
    assert len(rows) == len(result.worst)
    assert [row["device"].lower() for row in rows[:2]] == [worse, other]
    assert [float(row["margin_v"]) for row in rows[:2]] == pytest.approx([-0.2, -0.1])
    assert all(float(row["margin_v"]) >= 0 for row in rows[2:])


@pytest.mark.parametrize("section, moment", [("early_worse", 1e-6), ("late_worse", 2e-6)])
def test_worst_point_in_time(tmp_path, section, moment):
    devices = cell_devices()
    result = check(tmp_path, devices, [(section, waveforms(devices, tables("soa_order.txt")[section]))])
    worst = result.worst[("xdut", "xmn", "vds")]
    assert worst.value == pytest.approx(10.7)
    assert worst.time[0] == "time" and worst.time[1] == pytest.approx(moment)
    assert f"at {moment * 1e6:g} us" in soa.describe(worst)
    assert result.figures()["soa_violations"] == 1
    assert result.figures()["soa_points"] == 4


@pytest.mark.parametrize("first, second", [("peak_high", "peak_low"), ("peak_low", "peak_high")])
def test_worst_stimulus(tmp_path, first, second):
    devices = cell_devices()
    order = tables("soa_order.txt")
    result = check(tmp_path, devices, [(name, waveforms(devices, order[name])) for name in (first, second)])
    worst = result.margin()
    assert worst.stimulus == "peak_high"
    assert worst.margin == pytest.approx(-0.2)
    assert result.figures()["soa_violations"] == 1
    assert result.figures()["soa_points"] == 4
    assert record_rows(tmp_path, result)[0]["stimulus"] == "peak_high"


def test_worst_point_of_a_dc_sweep(tmp_path):
    devices = cell_devices()
    vectors = {"v(v-sweep)": [0.0, 1.0, 2.0]}
    vectors.update(waveforms(devices, {"nd": [10.0, 10.6, 10.2], "ng": [5.0, 5.0, 5.0]}))
    worst = check(tmp_path, devices, [("sweep", vectors)]).margin()
    assert worst.margin == pytest.approx(-0.1)
    assert worst.time == ("v(v-sweep)", 1.0)


# drain and source either way round

def swap_cases():
    cases = []
    for case in limit_cases():
        nodes = case.values[1]
        cases.append(pytest.param({name: [value] for name, value in nodes.items()}, id=case.id))
    cases += [pytest.param(columns, id=section) for section, columns in tables("soa_order.txt").items()]
    return cases


@pytest.mark.parametrize("columns", swap_cases())
def test_drain_and_source_swapped(tmp_path, columns):
    results = []
    for netlist in ("soa_cell.spice", "soa_cell_swapped.spice"):
        devices = cell_devices(netlist)
        results.append(check(tmp_path, devices, [("run", waveforms(devices, columns))]))
    written, swapped = results
    assert swapped.figures() == written.figures()
    assert swapped.worst.keys() == written.worst.keys()
    # where drain and source are equal either one may be named as source, so the nets of the report are
    # compared in the crossing test only
    for key, worst in written.worst.items():
        other = swapped.worst[key]
        assert (other.value, other.margin, other.time) == (worst.value, worst.margin, worst.time)


@pytest.mark.parametrize("netlist", ["soa_cell.spice", "soa_cell_swapped.spice"])
def test_source_is_the_lower_diffusion_of_an_nfet(tmp_path, netlist):
    devices = cell_devices(netlist)
    result = check(tmp_path, devices, [("crossing", waveforms(devices, tables("soa_order.txt")["crossing"]))])
    vgs = result.worst[("xdut", "xmn", "vgs")]
    assert vgs.margin == pytest.approx(-0.5)
    assert vgs.nets == ("ng", "nd")
    assert vgs.time[1] == pytest.approx(2e-6)
    vds = result.worst[("xdut", "xmn", "vds")]
    assert vds.margin == pytest.approx(-0.1)
    assert vds.nets == ("nd", "ns")
    assert result.margin() is vgs


# body current

@pytest.mark.parametrize("section, device, ratio, moment", [("nfet_higher", "XMN", 0.5, 0.0),
                                                            ("pfet_higher", "XMP", 0.6, 1e-6),
                                                            ("nfet_off", "XMP", 0.2, 0.0),
                                                            ("floor_edge", "XMN", 1.0, 0.0)])
def test_body_ratio(tmp_path, section, device, ratio, moment):
    devices = cell_devices()
    result = check(tmp_path, devices, [(section, waveforms(devices, tables("soa_body.txt")[section]))])
    assert result.figures()["body_ratio_max"] == pytest.approx(ratio)
    largest, holder, stimulus, at, _ = result.body
    assert holder.name == device and stimulus == section
    assert at[1] == pytest.approx(moment)


def test_body_ratio_is_the_largest_over_stimuli(tmp_path):
    devices = cell_devices()
    body = tables("soa_body.txt")
    for order in (("nfet_higher", "pfet_higher"), ("pfet_higher", "nfet_higher")):
        result = check(tmp_path, devices, [(name, waveforms(devices, body[name])) for name in order])
        assert result.figures()["body_ratio_max"] == pytest.approx(0.6)
        assert result.body[2] == "pfet_higher"


@pytest.mark.parametrize("device", ["xmn", "xmp"])
@pytest.mark.parametrize("parameter", (soa.CHANNEL_PARAMETER,) + soa.BODY_PARAMETERS)
def test_missing_parameter_vector_fails(device, parameter):
    devices = cell_devices()
    vectors = waveforms(devices, tables("soa_body.txt")["nfet_higher"])
    holder = next(item for item in devices if item.name.lower() == device)
    del vectors[soa.parameter_vector(holder, parameter)]
    with pytest.raises(RawError, match=re.escape(parameter)):
        soa.Result(devices).add("run", vectors)


def test_parameter_saves():
    devices = cell_devices()
    saves = soa.parameter_saves(devices)
    assert saves[0] == ".save all"
    assert len(saves) == 1 + 2 * 4
    assert ".save @m.xdut.xmn.msky130_fd_pr__nfet_g5v0d10v5[isub]" in saves
    assert ".save @m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]" in saves
    assert not any("xc1" in save or "xr1" in save for save in saves)


# missing and garbled inputs

@pytest.mark.parametrize("vector", ["v(ng)", "v(pb)", "v(c1)", "v(well)"])
def test_missing_terminal_vector_fails(vector):
    devices = cell_devices()
    vectors = waveforms(devices, {"nd": [1.0]})
    del vectors[vector]
    with pytest.raises(RawError, match=re.escape(vector)):
        soa.Result(devices).add("run", vectors)


def test_run_without_raw_file_fails(tmp_path):
    with pytest.raises(RawError):
        soa.stimulus_files(str(tmp_path))


def cell_with(line, replaces=None):
    """soa_cell.spice with line put in place of the line that starts with replaces, or before .ends."""
    lines = case_text("soa_cell.spice").splitlines()
    if replaces is None:
        lines.insert(lines.index(".ends soa_cell"), line)
    else:
        place = next(k for k, text in enumerate(lines) if text.startswith(replaces))
        lines[place] = line
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("line, replaces", [
    ("XMN nd ng ns nb sky130_fd_pr__nfet_01v8 w=10 l=2", "XMN"),
    ("XMN nd ng ns nb soa_made_up_fet w=10 l=2", "XMN"),
    ("XMN nd ng ns nb sky130_fd_pr__nfet_g5v0d16v0 w=10 l=2", "XMN"),
    ("XC1 c0 c1 sky130_fd_pr__cap_mim_m4_2 w=10 l=10", "XC1"),
    ("XR1 r0 r1 well sky130_fd_pr__res_high_po_1p41 l=58", "XR1"),
    ("D1 well r0 sky130_fd_pr__diode_pw2nd_05v5 area=1e12", None),
    ("XD1 well r0 sky130_fd_pr__diode_pw2nd_05v5 area=1e12", None),
    ("M1 nd ng ns nb sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2", None),
    ("V1 nd 0 1", None),
    ("I1 nd 0 1u", None),
    ("E1 nd 0 ng 0 2", None),
    ("L1 nd ns 1n", None),
    ("R7 nd ns sky130_fd_pr__res_generic_po w=1 l=1", None),
    ("C7 nd ns {cpar}", None),
])
def test_unknown_element_fails(line, replaces):
    with pytest.raises(soa.NetlistError):
        soa.devices_of(cell_with(line, replaces), case_text("soa_bench.sp"))


@pytest.mark.parametrize("netlist", [
    cell_with(".include soa_other.spice"),
    cell_with(".lib /pdk/sky130.lib.spice tt"),
    cell_with(".model soa_fet nmos"),
    "XMN nd ng ns nb sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2\n" + case_text("soa_cell.spice"),
    case_text("soa_cell.spice").replace(".ends soa_cell", ""),
    case_text("soa_cell.spice") * 2,
    "* no subcircuit\n",
])
def test_unreadable_netlist_fails(netlist):
    with pytest.raises(soa.NetlistError):
        soa.devices_of(netlist, case_text("soa_bench.sp"))


@pytest.mark.parametrize("deck", [
    "soa bench of another cell\nxdut nd ng ns nb pd pg ps pb c0 c1 r0 r1 well soa_other\n",
    "soa bench with no instance\nvhi hi 0 12.5\n",
    "soa bench that instantiates only in .control\n.control\nxdut nd ng ns nb pd pg ps pb c0 c1 r0 r1 well "
    "soa_cell\n.endc\n",
    "soa bench one node short\nxdut nd ng ns nb pd pg ps pb c0 c1 r0 r1 soa_cell\n",
    "soa bench one node over\nxdut nd ng ns nb pd pg ps pb c0 c1 r0 r1 well hi soa_cell\n",
])
def test_deck_without_a_proper_instance_fails(deck):
    with pytest.raises(soa.NetlistError):
        soa.devices_of(case_text("soa_cell.spice"), deck)


@pytest.mark.parametrize("netlist", [
    cell_with("XMN nd ng ns sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2", "XMN"),
    cell_with("XC1 c0 c1 c1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "XC1"),
    cell_with("XR1 r0 r1 sky130_fd_pr__res_xhigh_po_1p41 l=58", "XR1"),
    case_text("soa_hierarchy.spice").replace("Xsub in mid soa_leaf", "Xsub in mid far soa_leaf"),
])
def test_wrong_node_count_fails(netlist):
    deck = "soa bench\nxdut nd ng ns nb pd pg ps pb c0 c1 r0 r1 well soa_cell\nxtop a b soa_top\n"
    with pytest.raises(soa.NetlistError, match="nodes"):
        soa.devices_of(netlist, deck)


def test_deck_with_a_comment_title_keeps_every_instance():
    deck = ("* soa bench of two cells\n"
            "xone nd ng ns nb pd pg ps pb c0 c1 r0 r1 well soa_cell\n"
            "xtwo nd ng ns nb pd pg ps pb c0 c1 r0 r1 well soa_cell\n")
    devices = soa.devices_of(case_text("soa_cell.spice"), deck)
    assert sorted({device.path for device in devices}) == ["xone", "xtwo"]


# extraction parasitics and hierarchy

def hierarchy_devices():
    return soa.devices_of(case_text("soa_hierarchy.spice"), "soa hierarchy bench\nxdut a b soa_top\n")


def test_hierarchy_node_paths():
    devices = {device.name: device for device in hierarchy_devices()}
    assert sorted(devices) == ["XC1", "XM1"]
    fet = devices["XM1"]
    assert fet.path == "xdut.xsub"
    assert fet.vectors == {"d": "v(a)", "g": "v(xdut.xsub.g)", "s": "v(xdut.mid)", "b": None}
    assert soa.parameter_vector(fet, "id") == "i(@m.xdut.xsub.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])"
    assert devices["XC1"].path == "xdut"
    assert devices["XC1"].vectors == {"c0": "v(xdut.mid)", "c1": "v(b)"}
    assert soa.parameter_saves(devices.values())[1:] == [
        f".save @m.xdut.xsub.xm1.msky130_fd_pr__nfet_g5v0d10v5[{parameter}]"
        for parameter in (soa.CHANNEL_PARAMETER,) + soa.BODY_PARAMETERS]


def test_parasitics_hold_no_limit(tmp_path):
    devices = hierarchy_devices()
    columns = {"a": [4.0], "xdut.xsub.g": [1.0], "xdut.mid": [0.5], "b": [2.0], "xdut.far": [-40.0]}
    result = check(tmp_path, devices, [("op", waveforms(devices, columns))])
    assert {key[:2] for key in result.worst} == {("xdut.xsub", "xm1"), ("xdut", "xc1")}
    assert result.figures()["soa_violations"] == 0
    assert result.figures()["soa_margin_v"] == pytest.approx(3.5)


def test_hierarchy_limits(tmp_path):
    devices = hierarchy_devices()
    columns = {"a": [10.6], "xdut.xsub.g": [5.0], "xdut.mid": [0.0], "b": [5.2]}
    result = check(tmp_path, devices, [("op", waveforms(devices, columns))])
    assert result.worst[("xdut.xsub", "xm1", "vds")].margin == pytest.approx(-0.1)
    assert result.worst[("xdut", "xc1", "vc")].margin == pytest.approx(-0.2)
    assert result.figures()["soa_violations"] == 2


# deck rewriting

DECK = """soa rewrite test
vin in 0 1
* write notes.raw v(a) outside .control stays
.save v(a) v(b)
.control
set num_threads=1
op
write first.raw v(a) v(b)
  WRITE second.raw v(a)
.endc
write after.raw v(a)
"""


def test_prepare_writes_every_vector():
    lines = soa.prepare(DECK).split("\n")
    assert lines[7] == "write first.raw"
    assert lines[8] == "write second.raw"
    assert [line for k, line in enumerate(DECK.split("\n")) if k not in (7, 8)] == \
        [line for k, line in enumerate(lines) if k not in (7, 8)]


def test_prepare_sets_parameters_after_control():
    lines = soa.prepare(DECK, [("vddhv", "10.5"), ("vdd", "3.0")]).split("\n")
    start = lines.index(".control")
    assert lines[start + 1:start + 4] == ["alterparam vddhv=10.5", "alterparam vdd=3.0", "reset"]
    assert lines[start + 4] == "set num_threads=1"
    assert lines[:start] == DECK.split("\n")[:start]


def test_prepare_without_control_fails():
    deck = "soa bench without control\nvin in 0 1\n.tran 1u 10u\n"
    assert soa.prepare(deck) == deck
    with pytest.raises(CheckError):
        soa.prepare(deck, [("vddhv", "10.5")])


def test_prepare_write_without_file_fails():
    with pytest.raises(CheckError):
        soa.prepare("soa bench\n.control\nop\nwrite\n.endc\n")


# deck arguments

@pytest.mark.parametrize("argument, path, params, label, folder", [
    ("benches/x.sp:vddhv=10.5", "benches/x.sp", [("vddhv", "10.5")], "x (vddhv 10.5)", "x_vddhv_10.5"),
    ("benches/x.sp", "benches/x.sp", [], "x", "x"),
    ("benches/x.sp:vddhv=10.5,vdd=3", "benches/x.sp", [("vddhv", "10.5"), ("vdd", "3")],
     "x (vddhv 10.5) (vdd 3)", "x_vddhv_10.5_vdd_3"),
])
def test_stimulus_arguments(argument, path, params, label, folder):
    assert soa.stimulus_arguments(argument) == (path, params, label, folder)


@pytest.mark.parametrize("argument", ["benches/x.sp:", "benches/x.sp:vddhv", "benches/x.sp:=10.5",
                                      "benches/x.sp:vddhv=", "benches/x.sp:vddhv=ten", "benches/x.sp:vddhv=10.5,",
                                      "benches/x.sp:vddhv=10.5.1", "benches/x.sp:vdd hv=10.5",
                                      "benches/x.sp:1vddhv=10.5", "benches/x.sp:vddhv=10.5=11"])
def test_garbled_stimulus_argument_fails(argument):
    with pytest.raises(CheckError):
        soa.stimulus_arguments(argument)


# rail check

RAIL_SUPPLIES = ["v(vdd)", "v(vddhv)"]


def rail_run(devices, node, values):
    """Two points: VDDHV at 0 V with VDD at 3.3 V, then VDDHV at 10 V; node at values."""
    vectors = waveforms(devices, {"time": [0.0, 1e-6]})
    vectors["v(vdd)"] = [3.3, 3.3]
    vectors["v(vddhv)"] = [0.0, 10.0]
    vectors[node] = list(values)
    return vectors


@pytest.mark.parametrize("node, values, valid", [
    ("v(nd)", [3.81, 10.49], True),
    ("v(nd)", [0.0, 10.51], False),
    ("v(pg)", [10.51, 0.0], False),
    ("v(well)", [-0.49, 0.0], True),
    ("v(c1)", [0.0, -0.51], False),
    ("v(hi)", [-20.0, 40.0], True),
    ("v(xdut.internal)", [-20.0, 40.0], True),
], ids=["inside", "above", "above_early", "below_inside", "below", "bench_source", "bench_node"])
def test_rails(node, values, valid):
    devices = cell_devices()
    vectors = rail_run(devices, node, values)
    if valid:
        soa.check_rails(vectors, "run", RAIL_SUPPLIES, devices)
    else:
        with pytest.raises(RunError, match=re.escape(node)):
            soa.check_rails(vectors, "run", RAIL_SUPPLIES, devices)


@pytest.mark.parametrize("scale, point, words", [("time", [0.0, 2e-6], "at 2 us"),
                                                  ("v(v-sweep)", [0.0, 0.45], "at v(v-sweep) 0.45")])
def test_rail_message_names_the_point(scale, point, words):
    devices = cell_devices()
    vectors = {scale: point}
    vectors.update((name, trace) for name, trace in rail_run(devices, "v(ng)", [1.0, 10.6]).items() if name != "time")
    with pytest.raises(RunError, match=re.escape(words)):
        soa.check_rails(vectors, "run", RAIL_SUPPLIES, devices)


@pytest.mark.parametrize("vector", ["v(vddhv)", "v(ng)"])
def test_rails_without_vector_fails(vector):
    devices = cell_devices()
    vectors = rail_run(devices, "v(nd)", [1.0, 1.0])
    del vectors[vector]
    with pytest.raises(RawError, match=re.escape(vector)):
        soa.check_rails(vectors, "run", RAIL_SUPPLIES, devices)


# the command

def fake_ngspice(folder, log="Doing analysis at TEMP = 27", code=0, raw=None):
    """An ngspice on PATH that copies raw into its folder as soa.raw, prints log and exits with code."""
    folder.mkdir()
    script = folder / "ngspice"
    copy = f"cp '{raw}' soa.raw\n" if raw else ""
    script.write_text(f"#!/bin/sh\n{copy}cat <<'EOF'\n{log}\nEOF\nexit {code}\n")
    script.chmod(0o755)
    return str(folder)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """SIGNOFF_* settings for the test cell; returns the run folder."""
    header = tmp_path / "header.spice"
    header.write_text(".param vhi=12.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "soa_cell.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path / "run"


def on_path(monkeypatch, folder):
    monkeypatch.setenv("PATH", folder + os.pathsep + os.environ["PATH"])


def cell_raw(tmp_path, nodes):
    devices = cell_devices()
    return write_raw(tmp_path / "recorded.raw", waveforms(devices, {name: [value] for name, value in nodes.items()}))


def test_main_prints_the_figures(tmp_path, monkeypatch, signoff, capsys):
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=cell_raw(tmp_path, {"nd": 10.51, "ng": 5.0})))
    assert soa.main(["--supply", "hi", f"{BENCH}:vhi=12.5"]) == 0
    figures = dict(FIGURE_LINE.findall(capsys.readouterr().out))
    assert float(figures["soa_margin_v"]) == pytest.approx(-0.01)
    assert figures["soa_violations"] == "1"
    assert figures["soa_devices"] == "4"

    place = signoff / "soa_bench_vhi_12.5"
    deck = (place / "run.sp").read_text().split("\n")
    assert deck[0] == case_text("soa_bench.sp").split("\n")[0]
    assert ".save @m.xdut.xmp.msky130_fd_pr__pfet_g5v0d10v5[igidl]" in deck
    assert deck[deck.index(".control") + 1:deck.index(".control") + 3] == ["alterparam vhi=12.5", "reset"]
    assert "write soa.raw" in deck
    assert (signoff / soa.NETLIST_COPY).read_text() == case_text("soa_cell.spice")
    with open(signoff / soa.RECORD, newline="") as record:
        first = next(csv.DictReader(record))
    assert (first["device"], first["limit"], first["from"], first["to"]) == ("XMN", "vds", "nd", "ns")


@pytest.mark.parametrize("device, nodes, limit, higher, lower", [
    ("xmn", {"nd": 10.51, "ns": 0.3}, "vdg", "nd", "ng"),
    ("xmn", {"ng": 5.6, "ns": 0.0}, "vgs", "ng", "ns"),
    ("xmp", {"pd": MIRROR - 10.51, "pg": MIRROR, "ps": MIRROR - 0.3, "pb": MIRROR}, "vdg", "pg", "pd"),
    ("xmp", {"pg": MIRROR - 5.6, "ps": MIRROR, "pb": MIRROR, "pd": MIRROR}, "vgs", "ps", "pg"),
])
def test_record_names_the_higher_net_first(tmp_path, device, nodes, limit, higher, lower):
    devices = cell_devices()
    result = check(tmp_path, devices, [("op", waveforms(devices, {name: [value] for name, value in nodes.items()}))])
    worst = result.margin()
    assert (worst.device.name.lower(), worst.limit) == (device, limit)
    assert worst.nets == (higher, lower)
    assert f"from {higher} to {lower}" in soa.describe(worst)


def test_two_stimuli_in_one_folder_fail(tmp_path, monkeypatch, signoff):
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=cell_raw(tmp_path, {"nd": 1.0})))
    assert soa.main(["--supply", "hi", BENCH, BENCH]) == 2


def test_raw_file_of_an_earlier_run_is_not_read(tmp_path, monkeypatch, signoff):
    place = signoff / "soa_bench"
    place.mkdir(parents=True)
    cell_raw(place, {"nd": 11.0})
    (place / "recorded.raw").rename(place / "earlier.raw")
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=cell_raw(tmp_path, {"nd": 1.0})))
    assert soa.main(["--supply", "hi", BENCH]) == 0
    assert sorted(os.listdir(place)) == ["run.log", "run.sp", "soa.raw"]


@pytest.mark.parametrize("argument", [":vddhv=10.5", " :vddhv=10.5", ""])
def test_stimulus_argument_without_deck_fails(argument):
    with pytest.raises(CheckError, match="names no deck"):
        soa.stimulus_arguments(argument)


def test_main_node_outside_the_rails_exits_1(tmp_path, monkeypatch, signoff):
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=cell_raw(tmp_path, {"ng": 13.1})))
    assert soa.main(["--supply", "hi", BENCH]) == 1


@pytest.mark.parametrize("content", [b"", b"Title: soa\nNo. Variables: 2\n", b"\x00\x01garbage",
                                     b"Title: soa\nPlotname: Operating Point\nFlags: real\nNo. Variables: 1\n"
                                     b"No. Points: 1\nVariables:\n\t0\tv(hi)\tvoltage\nValues:\n 0\t12,5\n"])
def test_main_garbled_raw_exits_2(tmp_path, monkeypatch, signoff, content):
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(content)
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=raw))
    assert soa.main(["--supply", "hi", BENCH]) == 2


def test_main_truncated_raw_exits_2(tmp_path, monkeypatch, signoff):
    raw = cell_raw(tmp_path, {"nd": 1.0})
    raw.write_bytes(raw.read_bytes()[:-8])
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=raw))
    assert soa.main(["--supply", "hi", BENCH]) == 2


def test_main_raw_without_a_terminal_exits_2(tmp_path, monkeypatch, signoff):
    vectors = waveforms(cell_devices(), {"nd": [1.0]})
    del vectors["v(c0)"]
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=write_raw(tmp_path / "recorded.raw", vectors)))
    assert soa.main(["--supply", "hi", BENCH]) == 2


@pytest.mark.parametrize("log, code", [("Error: unknown subckt: soa_cell", 0), ("doing analysis", 1)])
def test_main_failing_ngspice_exits_2(tmp_path, monkeypatch, signoff, log, code):
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", log, code, raw=cell_raw(tmp_path, {"nd": 1.0})))
    assert soa.main(["--supply", "hi", BENCH]) == 2


def test_main_without_raw_file_exits_2(tmp_path, monkeypatch, signoff):
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin"))
    assert soa.main(["--supply", "hi", BENCH]) == 2


def test_main_unknown_device_exits_2(tmp_path, monkeypatch, signoff):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(cell_with("D1 well r0 sky130_fd_pr__diode_pw2nd_05v5 area=1e12"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=cell_raw(tmp_path, {"nd": 1.0})))
    assert soa.main(["--supply", "hi", BENCH]) == 2


def test_main_missing_deck_exits_2(tmp_path, monkeypatch, signoff):
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=cell_raw(tmp_path, {"nd": 1.0})))
    assert soa.main(["--supply", "hi", "tests/cases/soa_none.sp"]) == 2


def test_main_without_supply_exits_2(tmp_path, monkeypatch, signoff):
    on_path(monkeypatch, fake_ngspice(tmp_path / "bin", raw=cell_raw(tmp_path, {"nd": 1.0})))
    assert soa.main([BENCH]) == 2
    assert soa.main(["--supply", "hi"]) == 2


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_main_without_signoff_settings_exits_2(monkeypatch, signoff, name):
    monkeypatch.delenv(name)
    assert soa.main(["--supply", "hi", BENCH]) == 2


# one run of ngspice on the kit's models

def kit_header(pdk, path):
    """The tt section of the kit's combined library, without its legacy discrete models, and vd = 8 V.

    The legacy models take about 8 s to load and hold no device of the test, so the header includes the
    section's parameters and its continuous models only.
    """
    library = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    with open(os.path.join(library, "sky130.lib.spice")) as text:
        section = re.search(r"^\.lib tt\n(.*?)^\.endl tt", text.read(), re.M | re.S).group(1)
    lines = [line for line in section.splitlines() if line.startswith(".param")]
    lines += [f".include {library}/{name}" for name in re.findall(r"^\.include (continuous/\S+)", section, re.M)]
    assert any(line.endswith("continuous/models_fet.spice") for line in lines)
    path.write_text("\n".join(lines + [".param vd=8", ""]))
    return str(path)


def test_ngspice_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    header = kit_header(pdk, tmp_path / "header.spice")
    folder = tmp_path / "run"
    arguments = ["tests/cases/soa_one_bench.sp", "tests/cases/soa_one_bench.sp:vd=9"]
    for argument in arguments:
        place = folder / soa.stimulus_arguments(argument)[3]
        place.mkdir(parents=True)
        shutil.copy(os.path.join(pdk, "sky130A", "libs.tech", "combined", "spinit"), place / ".spiceinit")

    result = soa.run_stimuli(arguments, ["v(d)"], header, os.path.join(CASES, "soa_one.spice"), str(folder))
    fet, = result.devices
    assert fet.path == "xdut.xcore"
    runs = {}
    for argument in arguments:
        runs[argument] = read_raw(str(folder / soa.stimulus_arguments(argument)[3] / "soa_one.raw"))
    ratios, margins = [], []
    for vectors in runs.values():
        currents = [vectors[soa.parameter_vector(fet, parameter)][0]
                    for parameter in (soa.CHANNEL_PARAMETER,) + soa.BODY_PARAMETERS]
        assert currents[0] > 1e-6
        ratios.append(sum(abs(current) for current in currents[1:]) / abs(currents[0]))
        margins.append(10.5 - (vectors["v(d)"][0] - vectors["v(xdut.xcore.s)"][0]))
    assert runs[arguments[1]]["v(d)"][0] == pytest.approx(9.0)

    figures = result.figures()
    assert figures["soa_points"] == 2
    assert figures["soa_margin_v"] == pytest.approx(min(margins), abs=1e-9)
    assert 1.5 < figures["soa_margin_v"] < 1.6
    assert result.margin().stimulus == "soa_one_bench (vd 9)/soa_one"
    assert figures["body_ratio_max"] == pytest.approx(max(ratios))
    assert figures["body_ratio_max"] > 0.01
