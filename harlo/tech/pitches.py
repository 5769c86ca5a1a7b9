"""Placement and routing grids, derived from the rule values."""

from .rules import DEVICE, GENERATOR, RULES

# contacted gate pitch of a minimum-length thick-oxide device
GATE_PITCH = DEVICE["l_min"] + GENERATOR["sd_gap"]

# placement grid: gate pitch across, one gate pitch up
PLACEMENT = {"x": GATE_PITCH, "y": GATE_PITCH}

# routing tracks: the track pitches of the kit's sky130_fd_sc_hd set-up (li
# vertical pitch, met1, met2, met3), which leave room for a via landing beside
# a wire; widths are li.1, m1.1, m2.1 and m3.1
ROUTING = {
    "li": {"direction": "horizontal", "pitch": 340, "width": RULES["li.1"]},
    "met1": {"direction": "horizontal", "pitch": 340, "width": RULES["m1.1"]},
    "met2": {"direction": "vertical", "pitch": 460, "width": 140},
    "met3": {"direction": "horizontal", "pitch": 680, "width": 300},
}
