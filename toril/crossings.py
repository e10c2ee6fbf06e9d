# ======================================================================================================
# crossings.py: corners crossed beyond the five locked ones
# ======================================================================================================
"""Crossed corners beyond the five locked ones, for the blocks' short benches.

They are run by hand and never enter the sign-off configuration's corner list.
"""

CROSSINGS = [
    # slow and cold at high supply
    {"name": "ss_cold_hv", "process": "ss", "vdd": 0.735, "temp": 0,
     "params": {"rfac": 0.85, "cfac": 1.10, "wscale": 1}},
    # fast and hot at low supply
    {"name": "ff_hot_lv", "process": "ff", "vdd": 0.665, "temp": 105,
     "params": {"rfac": 1.15, "cfac": 0.90, "wscale": 1}},
    # passives against transistors: slow devices with high resistance and low capacitance
    {"name": "ss_hot_rc", "process": "ss", "vdd": 0.665, "temp": 105,
     "params": {"rfac": 1.15, "cfac": 0.90, "wscale": 1}},
    # fast devices with low resistance and high capacitance
    {"name": "ff_cold_rc", "process": "ff", "vdd": 0.735, "temp": 0,
     "params": {"rfac": 0.85, "cfac": 1.10, "wscale": 1}},
]
