import os

import pytest

from harlo.tech.pitches import ROUTING
from harlo.tech.rules import GENERATOR, RULES, rule


def kit_tracks():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    tracks = {}
    with open(os.path.join(pdk, "sky130A", "libs.tech", "openlane", "sky130_fd_sc_hd", "tracks.info")) as text:
        for line in text:
            layer, direction, offset, pitch = line.split()
            tracks[(layer, direction)] = round(float(pitch) * 1000)
    return tracks


def test_routing_pitches_are_the_kit_tracks():
    tracks = kit_tracks()
    assert ROUTING["li"]["pitch"] == tracks[("li1", "Y")]
    for name in ("met1", "met2", "met3"):
        assert ROUTING[name]["pitch"] == tracks[(name, "X")] == tracks[(name, "Y")], name


def test_generator_values_follow_their_rules():
    assert GENERATOR["sd_end"] >= RULES["licon.11"] + RULES["licon.1"] + RULES["licon.5c"]
    assert GENERATOR["sd_gap"] >= RULES["poly.4"] + GENERATOR["sd_end"]
    assert GENERATOR["sd_gap"] >= 2 * RULES["licon.11"] + RULES["licon.1"]
    assert GENERATOR["strap"] == RULES["licon.1"] + 2 * RULES["licon.8a"]
    assert GENERATOR["ring_width"] == RULES["licon.1"] + 2 * RULES["licon.7"]
    assert GENERATOR["hvi_enclosure"] == max(RULES["hvdifftap.22"], RULES["hvntm.3"])
    assert RULES["li.6"] == 56100 and RULES["m1.6"] == 83000


def test_every_value_on_the_grid():
    for name, value in list(RULES.items()) + list(GENERATOR.items()):
        assert value % 5 == 0, name


def test_unknown_rule_fails():
    assert rule("licon.1") == 170
    assert rule("bar") == GENERATOR["bar"]
    with pytest.raises(KeyError, match="hvi.enc"):
        rule("hvi.enc")
