import os
import shutil

import pytest

from harlo.sizing import body

# the plan's measured body over channel current, (|vds| V, ratio)
PLAN = {
    ("nfet", 10, 2): [(4.0, 0.02), (5.0, 0.11), (7.0, 0.83), (8.0, 1.59)],
    ("pfet", 20, 4): [(5.2, 0.02), (6.2, 0.08), (8.2, 0.47)],
}

FIT_TOLERANCE = 0.05
PLAN_FACTOR = 1.5


def committed(kind, w, l):
    return {point.vds_v: point for point in body.points()
            if (point.kind, point.w_um, point.l_um) == (kind, w, l)}


def write_copy(tmp_path, keep=lambda line: True, edit=lambda line: line):
    with open(body.POINTS) as text:
        lines = [edit(line) for line in text if keep(line)]
    path = tmp_path / "points.csv"
    path.write_text("".join(lines))
    return str(path)


def test_every_bench_geometry_is_fitted():
    assert sorted(body.fitted()) == sorted(body.geometry_key(*geometry[:3]) for geometry in body.GEOMETRIES)
    assert len(body.points()) == len(body.GEOMETRIES) * len(body.SWEEP)


@pytest.mark.parametrize("kind, w, l", [geometry[:3] for geometry in body.GEOMETRIES])
def test_fit_reproduces_the_points_above_one_percent(kind, w, l):
    for vds, point in committed(kind, w, l).items():
        if point.ratio > 0.01:
            assert body.ratio(kind, w, l, vds) == pytest.approx(point.ratio, rel=FIT_TOLERANCE), vds


@pytest.mark.parametrize("kind, w, l", list(PLAN))
def test_fit_against_the_plan(kind, w, l):
    for vds, measured in PLAN[kind, w, l]:
        assert 1 / PLAN_FACTOR < body.ratio(kind, w, l, vds) / measured < PLAN_FACTOR, vds


def test_negative_vds_is_its_magnitude():
    assert body.ratio("pfet", 20, 4, -6.0) == body.ratio("pfet", 20, 4, 6.0)
    assert body.ratio("nfet", 10, 2, 0) == 0.0


def test_pfet_bin_without_impact_ionisation():
    # W/L = 10/2 sits in the 2 um <= L < 4 um bin, where the model has almost
    # no impact ionisation for W of 4 um and more
    point = committed("pfet", 10, 2)[8.0]
    assert point.model_ratio < 1e-3
    assert point.ratio < 1e-3
    assert body.ratio("pfet", 10, 2, 8.0) < 1e-3


def test_pfet_bin_with_runaway_impact_ionisation():
    assert committed("pfet", 2, 2)[5.0].ratio > 2
    assert body.ratio("pfet", 2, 2, 5.0) > 2


def test_fresh_run_reproduces_the_committed_points(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = str(tmp_path / "points.csv")
    body.refit(path)
    fresh = body.points(path)
    old = body.points()
    assert [(p.kind, p.w_um, p.l_um, p.vds_v) for p in fresh] == [(p.kind, p.w_um, p.l_um, p.vds_v) for p in old]
    for new, point in zip(fresh, old):
        if point.ratio > 1e-3:
            assert new.ratio == pytest.approx(point.ratio, rel=0.01), point
            assert new.channel_a == pytest.approx(point.channel_a, rel=0.01), point


def test_failed_run_raises_and_writes_nothing(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken bench\nxm d g s b no_such_device w=1 l=1\n.end\n")
    path = tmp_path / "points.csv"
    with pytest.raises(RuntimeError):
        body.refit(str(path), str(deck))
    assert not path.exists()


def test_incomplete_run_raises(tmp_path):
    deck = tmp_path / "short.sp"
    with open(body.DECK) as text:
        deck.write_text(text.read().replace("dc vds 3 9.5 0.5", "dc vds 3 6 0.5"))
    with pytest.raises(RuntimeError, match="incomplete"):
        body.refit(str(tmp_path / "points.csv"), str(deck))


def test_unknown_geometry_raises():
    with pytest.raises(ValueError, match="no body-current points"):
        body.ratio("nfet", 7, 3, 5.0)
    with pytest.raises(ValueError, match="no body-current points"):
        body.fit("nmos", 10, 2)


def test_vds_beyond_the_fitted_range_raises():
    with pytest.raises(ValueError, match="beyond the fitted range"):
        body.ratio("nfet", 10, 2, 11.0)
    with pytest.raises(ValueError, match="beyond the fitted range"):
        body.ratio("pfet", 20, 4, -11.0)


def test_missing_points_raise(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        body.points(str(tmp_path / "points.csv"))


def test_garbled_row_raises(tmp_path):
    def garble(line):
        return line.replace("1e-06,5,", "1e-06,5;") if line.startswith("nfet,10,2,") else line

    path = write_copy(tmp_path, edit=garble)
    with pytest.raises(ValueError, match="line 7: not a point"):
        body.ratio("nfet", 10, 2, 5.0, path)


def test_short_row_raises(tmp_path):
    path = write_copy(tmp_path, edit=lambda line: "nfet,10,2,1e-06,9.5\n" if line.startswith("pfet,2,2,") else line)
    with pytest.raises(ValueError, match="not a point"):
        body.points(path)


def test_missing_column_names_raise(tmp_path):
    path = write_copy(tmp_path, keep=lambda line: not line.startswith("kind,"))
    with pytest.raises(ValueError, match="column names"):
        body.points(path)


def test_geometry_without_three_points_has_no_fit(tmp_path):
    path = write_copy(tmp_path, keep=lambda line: not line.startswith(("pfet,10,2,1e-06,9,", "pfet,10,2,1e-06,9.5,")))
    assert ("pfet", 10.0, 2.0) not in body.fitted(path)
    with pytest.raises(ValueError, match="no fit"):
        body.ratio("pfet", 10, 2, 8.0, path)
