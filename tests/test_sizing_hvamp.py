import os
import re

import pytest

from blocks.hvamp import sizing as hvamp

SCHEMATIC = os.path.join("blocks", "hvamp", "hvamp.spice")
KIT_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po_1p41",
              "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__cap_mim_m3_1")


def test_gain_and_step():
    assert hvamp.gain(10, 1) == 11
    assert hvamp.output_step(10, 1) == pytest.approx(28.6e-3, abs=1e-12)
    assert abs(hvamp.output_step() / hvamp.PAPER_STEP - 1) <= 0.02


@pytest.mark.parametrize("r3, r4", [(0, 1), (10, 0), (-1, 1), (2.5, 1), (True, 1)])
def test_unit_count_refused(r3, r4):
    with pytest.raises(ValueError, match="unit count"):
        hvamp.gain(r3, r4)


def test_unit_is_0p6_megohm():
    assert hvamp.unit_resistance() == pytest.approx(0.6e6, rel=0.01)


def test_gain_sigma_by_hand():
    # 4.64 %um over sqrt(1.41 um x 58 um) per segment, seven segments a unit,
    # and (10/11) sqrt(1/10 + 1) of the unit for 1 + R3/R4
    segment = 4.64 / (1.41 * 58) ** 0.5
    unit = segment / 7 ** 0.5
    assert 100 * hvamp.unit_sigma() == pytest.approx(unit, rel=1e-9)
    assert 100 * hvamp.gain_sigma() == pytest.approx(10 / 11 * unit * 1.1 ** 0.5, rel=1e-9)
    assert 100 * hvamp.gain_sigma() == pytest.approx(0.185, abs=0.001)


def test_old_first_stage_refused_and_chosen_passes():
    sigma, limit, passes = hvamp.offset_budget(hvamp.OLD_PAIR_AREA, hvamp.OLD_LOAD_AREA)
    assert not passes and sigma > limit
    chosen = hvamp.offset_budget(hvamp.area(hvamp.BY_NAME["MPIP"]), hvamp.area(hvamp.BY_NAME["MNLX"]))
    assert chosen[2] and chosen[0] <= chosen[1]
    assert hvamp.area(hvamp.BY_NAME["MPIP"]) == 1000 and hvamp.area(hvamp.BY_NAME["MNLX"]) == 500


def test_offset_limit_is_the_specification_over_three_sigma_and_the_gain():
    assert hvamp.offset_limit() == pytest.approx(29e-3 / 33)


def test_pair_sigma_by_hand():
    assert hvamp.pair_sigma("pfet", 1000) == pytest.approx(12e-3 * (2 / 1000) ** 0.5)
    assert hvamp.pair_sigma("nfet", 500) == pytest.approx(8.2e-3 * (2 / 500) ** 0.5)


@pytest.mark.parametrize("current", [0, -1e-6, float("nan"), None])
def test_branch_current_refused(current):
    with pytest.raises(ValueError, match="must be positive"):
        hvamp.vgs("nfet", current, 1.0)
    with pytest.raises(ValueError, match="must be positive"):
        hvamp.gm("pfet", current, 1.0)
    with pytest.raises(ValueError, match="IBIAS: a branch current must be positive"):
        hvamp.operating_point(4.75, ibias=current)


@pytest.mark.parametrize("w, l", [(-4, 4), (4, -4), (0, 4)])
def test_size_refused(w, l):
    device = hvamp.Device("MX", "nfet", "D", "G", "S", "B", w, l, 1, "test")
    with pytest.raises(ValueError, match="must be positive"):
        hvamp.aspect(device)
    with pytest.raises(ValueError, match="must be positive"):
        hvamp.area(device)


def test_segment_refuses_negative_width():
    with pytest.raises(ValueError, match="must be positive"):
        hvamp.segment_resistance(-1.41, 58)


def test_vgs_and_gm_are_consistent():
    # gm from the model against the slope of its own vgs
    current, ratio = 1e-6, 5.0
    step = 1e-4
    slope = (hvamp.vgs("pfet", current * (1 + step), ratio) - hvamp.vgs("pfet", current, ratio)) / (current * step)
    assert hvamp.gm("pfet", current, ratio) == pytest.approx(1 / slope, rel=1e-3)


def test_reference_current_holds_across_vout():
    values = [hvamp.operating_point(vout)[1]["reference"] for vout in (0.5, 4.75, 9.0)]
    assert all(value == pytest.approx(1e-6, rel=0.05) for value in values)
    assert max(values) / min(values) - 1 <= 0.02


@pytest.mark.parametrize("ibias", [1e-6, 1.2e-6])
def test_iddhv_within_budget(ibias):
    worst = max(hvamp.operating_point(vout, ibias)[1]["iddhv"] for vout in (0.5, 4.75, 9.0))
    assert worst <= hvamp.IDDHV_MAX


def test_high_voltage_nfets_stay_near_4_volts():
    # the nfets whose current is copied or reaches VSS keep below about 4.5 V;
    # MNC2 alone holds more, and its body current stays in the output branch
    rows = hvamp.device_table()
    for device, current, gm, low, high in rows:
        if device.kind == "nfet" and device.name != "MNC2":
            assert max(low, high) < 4.5, device.name


def test_every_budget_passes_but_the_stretch_offset():
    missed = [name for name, value, limit, passes in hvamp.budgets() if not passes]
    assert missed == ["3 sigma of VOUT - 11 VIN at 4.75 V, gain mismatch included"]


def test_operating_point_refuses_vout_outside_the_rails():
    for vout in (0.0, 10.0, -1.0):
        with pytest.raises(ValueError, match="outside 0 V to VDDHV"):
            hvamp.operating_point(vout)


def test_schematic_is_what_the_sizing_code_writes(root):
    with open(os.path.join(root, SCHEMATIC)) as committed:
        assert committed.read() == hvamp.schematic_text()


def test_schematic_ports_and_names(root):
    with open(os.path.join(root, SCHEMATIC)) as committed:
        text = committed.read()
    assert ".subckt hvamp VIN VOUT FB INN IBIAS VDD VDDHV VSS\n" in text
    names = {line.split()[0] for line in text.splitlines() if line[:1] == "X"}
    for name in ("MP1", "MP2", "MNC1", "MNC2", "MN16", "MN17", "MN18", "MN19", "MN20", "CC1", "CC2", "CC3"):
        assert "X" + name in names
    for unit in ["R4"] + [f"R3_{k}" for k in range(1, 11)]:
        assert {f"X{unit}_{k}" for k in range(7)} <= names


def test_schematic_holds_kit_devices_only(root):
    with open(os.path.join(root, SCHEMATIC)) as committed:
        body = [line for line in committed.read().splitlines() if line and not line.startswith("*")]
    assert body[0].startswith(".subckt hvamp ") and body[-1] == ".ends hvamp"
    for line in body[1:-1]:
        assert line[:1] == "X", line
        model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
        assert model in KIT_MODELS, line


def test_string_units_sit_on_their_lower_end(root):
    # each unit's body (its own n-well) is the unit's lower node
    with open(os.path.join(root, SCHEMATIC)) as committed:
        text = committed.read()
    for k, unit in enumerate(["R4"] + [f"R3_{j}" for j in range(1, 11)]):
        lower = hvamp.STRING_NODES[k]
        for segment in re.findall(rf"^X{unit}_\d+ \S+ \S+ (\S+) ", text, re.M):
            assert segment == lower


def test_schematic_scales_mismatch_with_fingers(root):
    with open(os.path.join(root, SCHEMATIC)) as committed:
        for line in committed:
            if "_g5v0d10v5" in line:
                params = dict(word.split("=") for word in line.split() if "=" in word)
                assert params["mult"] == params["m"], line


def test_tables_print(capsys):
    assert hvamp.main([]) == 0
    out = capsys.readouterr().out
    assert "MP2" in out and "IDDHV, IBIAS 1.2 uA" in out


@pytest.mark.parametrize("vout", [0.5, hvamp.VOUT_MID, 9.0])
def test_bypass_stays_inside_the_mim_rating(vout):
    nodes, _ = hvamp.operating_point(vout, 1e-6)
    assert 1.0 < nodes["VDDHV"] - nodes["PG2"] < 5.0


def test_bypass_bottom_plate_on_vddhv(root):
    with open(os.path.join(root, SCHEMATIC)) as netlist:
        lines = [line.split() for line in netlist if line.startswith("XCB ")]
    assert len(lines) == 1
    assert lines[0][1:4] == ["PG2", "VDDHV", "sky130_fd_pr__cap_mim_m3_1"]
    assert f"w={hvamp.CB_W:g}" in lines[0] and f"m={hvamp.CB_PLATES}" in lines[0]


def test_mismatch_coefficients_come_from_the_technology():
    from harlo.checks import matching
    from harlo.tech import mismatch
    assert hvamp.AVT is mismatch.AVT
    assert matching.AVT is mismatch.AVT
