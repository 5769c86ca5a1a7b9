import pytest

from harlo.figures import post

# another block's names: the check takes its supply, output and target from
# its arguments, and its messages name them
NAMES = ("v(vpump)", "v(out)", "v(goal)")


def point(**values):
    vectors = {"v(vpump)": [12.0], "v(out)": [6.0], "v(goal)": [6.0], "v(mid)": [3.0]}
    vectors.update({name: [value] for name, value in values.items()})
    return vectors


def test_label():
    assert post.label("v(vddhv)") == "VDDHV"
    assert post.label("i(vdd)") == "i(vdd)"


def test_operating_point_gives_the_output():
    assert post.check_operating_point(point(), *NAMES) == 6.0


@pytest.mark.parametrize("node, value, passes", [
    ("v(mid)", -0.099, True), ("v(mid)", -0.101, False),
    ("v(mid)", 12.099, True), ("v(mid)", 12.101, False),
])
def test_rail_margin(node, value, passes):
    vectors = point(**{node: value})
    if passes:
        post.check_operating_point(vectors, *NAMES)
        return
    with pytest.raises(post.RunError, match=r"v\(mid\) = .* outside 0 V to VPUMP = 12 V"):
        post.check_operating_point(vectors, *NAMES)


# the output above and below its target, just inside and just past 100 mV
@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_level_tolerance(offset, passes):
    vectors = point(**{"v(out)": 6.0 + offset})
    if passes:
        assert post.check_operating_point(vectors, *NAMES) == pytest.approx(6.0 + offset)
        return
    with pytest.raises(post.RunError, match="OUT = .* from its target 6 V"):
        post.check_operating_point(vectors, *NAMES)


def test_missing_supply_vector_fails():
    vectors = point()
    del vectors["v(vpump)"]
    with pytest.raises(KeyError):
        post.check_operating_point(vectors, *NAMES)


# the highest of two supplies at each time point is the rail
@pytest.mark.parametrize("supplies", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_transient_takes_the_highest_supply(supplies):
    vectors = {"time": [0.0, 1e-6], "v(a)": [3.0, 10.0], "v(b)": [10.0, 3.0], "v(x)": [10.4, 10.4]}
    post.check_transient(vectors, "run", supplies)
    vectors["v(x)"] = [10.4, 10.6]
    with pytest.raises(post.RunError, match=r"v\(x\) = 10.6 V at 1 us"):
        post.check_transient(vectors, "run", supplies)


def test_transient_without_supplies_fails():
    with pytest.raises(ValueError):
        post.check_transient({"time": [0.0], "v(x)": [1.0]}, "run", ())
