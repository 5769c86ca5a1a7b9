import os
import shutil

import pytest

from blocks.hvamp.checks import soa_hand
from blocks.hvamp.checks.dc_hand import HandError
from harlo.checks import soa

from tools import write_raw

HAND = soa_hand.hand_drops()
MODELS = {"MNC2": "sky130_fd_pr__nfet_g5v0d10v5", "MP2": "sky130_fd_pr__pfet_g5v0d10v5"}


def hand_ratio(name, vout):
    if HAND.get((name, vout), 0.0) < soa_hand.TRIODE_BELOW:
        return 0.01
    return soa_hand.sizing.body_ratio(soa_hand.sizing.BY_NAME[name], HAND[(name, vout)])


def parameter(name, value):
    return f"i(@m.xdut.x{name.lower()}.m{MODELS[name]}[{value}])"


def record(folder, root, factors=None, levels=(0.5, 9.0), netlist=None, tail=(9.5, 9.8), ratios=None,
           channel=1e-6, drop_vector=None):
    """An SOA record with the real schematic and a dc ramp whose MNC2 and MP2 drops are the hand values
    times factors[(device, level)], and whose body ratios are the hand values times ratios[(device, level)],
    at the points where VOUT stands at each level."""
    factors, ratios = factors or {}, ratios or {}
    place = folder / soa_hand.DC_RUN
    place.mkdir(parents=True)
    if netlist is None:
        shutil.copy(os.path.join(root, "blocks", "hvamp", "hvamp.spice"), folder / soa.NETLIST_COPY)
    else:
        (folder / soa.NETLIST_COPY).write_text(netlist)
    shutil.copy(os.path.join(root, "blocks", "hvamp", "benches", "hvamp_dc.sp"), place / "run.sp")

    vouts = [4.75, 2.0, 0.0, 0.2, *levels, *tail]
    vectors = {"time": [], "v(vin)": [], "v(vout)": [], "v(xdut.n2)": [], "v(xdut.p1)": []}
    for name in MODELS:
        for value in ("id", "isub", "igidl", "igisl"):
            vectors[parameter(name, value)] = []
    for k, vout in enumerate(vouts):
        for name in MODELS:
            # the body current is split over the three model currents and the pfet's are negative
            sign = -1.0 if name == "MP2" else 1.0
            body = channel * hand_ratio(name, vout) * ratios.get((name, vout), 1.0)
            vectors[parameter(name, "id")].append(sign * channel)
            vectors[parameter(name, "isub")].append(sign * body * 0.5)
            vectors[parameter(name, "igidl")].append(sign * body * 0.3)
            vectors[parameter(name, "igisl")].append(sign * body * 0.2)
        mnc2 = HAND.get(("MNC2", vout), 0.1) * factors.get(("MNC2", vout), 1.0)
        mp2 = HAND.get(("MP2", vout), 0.1) * factors.get(("MP2", vout), 1.0)
        vectors["time"].append(k * 1e-3)
        vectors["v(vin)"].append(vout / 11)
        vectors["v(vout)"].append(vout)
        vectors["v(xdut.n2)"].append(vout - mnc2)
        vectors["v(xdut.p1)"].append(vout + mp2)
    if drop_vector:
        del vectors[drop_vector]
    write_raw(place / soa_hand.DC_RAW, vectors)
    return str(folder)


def test_record_at_the_hand_values_agrees(tmp_path, root):
    rows = soa_hand.compare(*soa_hand.load(record(tmp_path, root)))
    assert [(figure, name, level) for figure, name, level, *_ in rows] == [
        ("drop, V", "MNC2", 0.5), ("drop, V", "MP2", 0.5), ("body ratio", "MP2", 0.5),
        ("drop, V", "MNC2", 9.0), ("body ratio", "MNC2", 9.0), ("drop, V", "MP2", 9.0)]
    for figure, name, level, hand, bench, tolerance, passes in rows:
        assert bench == pytest.approx(hand, rel=1e-9) and passes


def test_hand_drops_are_the_plan_s_stack():
    assert HAND[("MP2", 0.5)] == pytest.approx(8.3, abs=0.3)
    assert HAND[("MNC2", 9.0)] == pytest.approx(5.6, abs=0.3)
    assert HAND[("MNC2", 0.5)] < 0.1 and HAND[("MP2", 9.0)] < 0.1


@pytest.mark.parametrize("device, level, factor, passes", [
    ("MP2", 0.5, 1.049, True), ("MP2", 0.5, 1.051, False), ("MP2", 0.5, 0.951, True), ("MP2", 0.5, 0.949, False),
    ("MNC2", 9.0, 1.049, True), ("MNC2", 9.0, 1.051, False), ("MNC2", 9.0, 0.951, True), ("MNC2", 9.0, 0.949, False),
    ("MNC2", 0.5, 1.59, True), ("MNC2", 0.5, 1.61, False), ("MNC2", 0.5, 1 / 1.59, True),
    ("MNC2", 0.5, 1 / 1.61, False), ("MP2", 9.0, 1.59, True), ("MP2", 9.0, 1.61, False),
    ("MP2", 9.0, 1 / 1.59, True), ("MP2", 9.0, 1 / 1.61, False),
    ("MP2", 0.5, 2.0, False), ("MNC2", 9.0, 0.5, False), ("MP2", 9.0, 2.0, False), ("MNC2", 0.5, 0.5, False),
])
def test_tolerance(tmp_path, root, device, level, factor, passes):
    rows = soa_hand.compare(*soa_hand.load(record(tmp_path, root, {(device, level): factor})))
    verdicts = {(name, at): ok for figure, name, at, _, _, _, ok in rows if figure == "drop, V"}
    assert verdicts.pop((device, level)) is passes
    assert all(verdicts.values())


@pytest.mark.parametrize("device, level, factor, passes", [
    ("MP2", 0.5, 1.149, True), ("MP2", 0.5, 1.151, False), ("MP2", 0.5, 0.851, True), ("MP2", 0.5, 0.849, False),
    ("MNC2", 9.0, 1.149, True), ("MNC2", 9.0, 1.151, False), ("MNC2", 9.0, 0.851, True),
    ("MNC2", 9.0, 0.849, False), ("MP2", 0.5, 2.0, False), ("MNC2", 9.0, 0.5, False),
])
def test_body_ratio_tolerance(tmp_path, root, device, level, factor, passes):
    rows = soa_hand.compare(*soa_hand.load(record(tmp_path, root, ratios={(device, level): factor})))
    body = {(name, at): ok for figure, name, at, _, _, _, ok in rows if figure == "body ratio"}
    assert set(body) == {("MP2", 0.5), ("MNC2", 9.0)}
    assert body.pop((device, level)) is passes
    assert all(body.values())
    assert all(ok for figure, *_, ok in rows if figure == "drop, V")


def test_body_ratio_is_the_model_currents_over_the_channel(tmp_path, root):
    devices, vectors = soa_hand.load(record(tmp_path, root, ratios={("MP2", 0.5): 1.1}))
    point, fraction = soa_hand.rising_crossing(vectors, 0.5)
    assert soa_hand.body_ratio(devices["XMP2"], vectors, point, fraction) == \
        pytest.approx(hand_ratio("MP2", 0.5) * 1.1)


def test_missing_body_vector_fails(tmp_path, root):
    folder = record(tmp_path, root, drop_vector=parameter("MNC2", "igidl"))
    with pytest.raises(HandError, match="igidl"):
        soa_hand.compare(*soa_hand.load(folder))


def test_no_channel_current_fails(tmp_path, root):
    folder = record(tmp_path, root, channel=0.0)
    with pytest.raises(HandError, match="no channel current"):
        soa_hand.compare(*soa_hand.load(folder))


def test_main_exit_codes(tmp_path, root, capsys):
    assert soa_hand.main([record(tmp_path / "good", root)]) == 0
    assert "MNC2" in capsys.readouterr().out
    assert soa_hand.main([record(tmp_path / "bad", root, {("MP2", 0.5): 1.2})]) == 1
    assert "FAILS" in capsys.readouterr().out


def test_missing_folder_exits_2(tmp_path):
    assert soa_hand.main([str(tmp_path / "none")]) == 2
    assert soa_hand.main([]) == 2


def test_missing_raw_fails(tmp_path, root):
    folder = record(tmp_path, root)
    os.remove(os.path.join(folder, soa_hand.DC_RUN, soa_hand.DC_RAW))
    with pytest.raises(HandError):
        soa_hand.load(folder)


def test_garbled_raw_fails(tmp_path, root):
    folder = record(tmp_path, root)
    with open(os.path.join(folder, soa_hand.DC_RUN, soa_hand.DC_RAW), "wb") as raw:
        raw.write(b"Title: dc\nNo. Variables: 3\nBinary:\n\x00\x01")
    assert soa_hand.main([folder]) == 2


def test_missing_netlist_copy_fails(tmp_path, root):
    folder = record(tmp_path, root)
    os.remove(os.path.join(folder, soa.NETLIST_COPY))
    with pytest.raises(HandError):
        soa_hand.load(folder)


def test_netlist_without_mnc2_fails(tmp_path, root):
    with open(os.path.join(root, "blocks", "hvamp", "hvamp.spice")) as text:
        netlist = text.read().replace("XMNC2 ", "XMNC9 ")
    folder = record(tmp_path, root, netlist=netlist)
    with pytest.raises(HandError, match="XMNC2"):
        soa_hand.compare(*soa_hand.load(folder))


def test_ramp_that_never_reaches_the_top_fails(tmp_path, root):
    folder = record(tmp_path, root, levels=(0.5, 8.0), tail=(8.5, 8.9))
    with pytest.raises(HandError, match="9.0"):
        soa_hand.compare(*soa_hand.load(folder))
