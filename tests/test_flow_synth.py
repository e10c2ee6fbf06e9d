# ======================================================================================================
# test_flow_synth.py: the synthesis bench's readers
# ======================================================================================================
"""bench/flow_synth.py's readers on written text: known figures, and missing or garbled input fails."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import flow_synth  # noqa: E402

TIMING = """Warning 1212: a library line
setup_slack_slow_ps = 23.75
setup_slack_fast_ps = 190.91
Startpoint: lane[7].u_lane.u_rx_gear.offset[0]
cells = 30456
flops = 5133
"""


def test_timing_figures_known_answer():
    got = flow_synth.timing_figures(TIMING)
    assert got == {"setup_slack_slow_ps": 23.75, "setup_slack_fast_ps": 190.91, "cells": 30456, "flops": 5133}


def test_negative_slack_is_read_with_its_sign():
    got = flow_synth.timing_figures(TIMING.replace("= 23.75", "= -298.45"))
    assert got["setup_slack_slow_ps"] == -298.45


@pytest.mark.parametrize("text", [
    TIMING.replace("setup_slack_fast_ps = 190.91\n", ""),
    TIMING.replace("= 23.75", "= nan"),
    TIMING + "setup_slack_slow_ps = 1.00\n",
    TIMING.replace("flops = 5133", "flops = 0"),
    "",
])
def test_missing_garbled_or_empty_timing_fails(text):
    with pytest.raises(flow_synth.BenchError):
        flow_synth.timing_figures(text)


def test_library_lists_are_the_flow_benchs():
    text = "WC_NLDM_LIB_FILES: a_SS.lib b_SS.lib\nBC_NLDM_LIB_FILES: a_FF.lib\n"
    assert flow_synth.platform_libraries.__module__ == "flow"
    import flow
    assert flow.library_lists(text) == {"WC": "a_SS.lib b_SS.lib", "BC": "a_FF.lib"}
    for garbled in ("WC_NLDM_LIB_FILES: a_SS.lib\n", "WC_NLDM_LIB_FILES:  \nBC_NLDM_LIB_FILES: a_FF.lib\n"):
        with pytest.raises(flow.BenchError):
            flow.library_lists(garbled)


def test_no_flow_home_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_synth.main(["--out", str(tmp_path)]) == 1
