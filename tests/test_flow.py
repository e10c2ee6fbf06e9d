# ======================================================================================================
# test_flow.py: the flow bench's readers
# ======================================================================================================
"""Tests of bench/flow.py's readers on short hand-written report texts (the forms ORFS and
flow/final_timing.tcl write); each expected value is read off the text beside it."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

TIMING = """\
setup_slack_slow_ps = 12.50
hold_slack_slow_ps = 40.00
setup_slack_fast_ps = 300.25
hold_slack_fast_ps = -3.75
cells = 41000
flops = 4732
cell_area_um2 = 6123.4
"""


# ---------------------------------------------------------------- step times

def test_elapsed_minutes_and_hours():
    assert flow.elapsed_s("x\nElapsed time: 1:55.80[h:]min:sec. CPU time: user 115.35") == pytest.approx(115.8)
    assert flow.elapsed_s("Elapsed time: 1:02:03.5[h:]min:sec. CPU") == pytest.approx(3723.5)
    assert flow.elapsed_s("no time here") is None


def test_cpu_user_and_system_of_the_last_step_line():
    log = ("Elapsed time: 0:10.00[h:]min:sec. CPU time: user 1.00 sys 0.50 (15%). Peak memory: 1KB.\n"
           "Elapsed time: 10:23.62[h:]min:sec. CPU time: user 1481.31 sys 38.80 (243%). Peak memory: 2KB.\n")
    assert flow.cpu_s(log) == pytest.approx(1520.11)
    # user and system are summed, not swapped or one of them dropped
    assert flow.cpu_s("Elapsed time: 0:02.00[h:]min:sec. CPU time: user 3.00 sys 40.00 (99%).") == pytest.approx(43.0)
    assert flow.cpu_s("Elapsed time: 0:02.00[h:]min:sec. CPU time: user 40.00 sys 3.00 (99%).") == pytest.approx(43.0)
    assert flow.cpu_s("Elapsed time: 0:02.00[h:]min:sec.") is None
    assert flow.cpu_s("CPU time: user 3.00 sys 1.00") is None


# ---------------------------------------------------------------- DRC count

def test_drc_last_count_is_taken():
    log = "[INFO DRT-0199]   Number of violations = 120.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.drc_count(log, "") == 0
    log = "Number of violations = 0.\nNumber of violations = 2.\n"
    report = "violation type: Short\n  srcs: net1\nviolation type: Metal Spacing\n  srcs: net2\n"
    assert flow.drc_count(log, report) == 2


def test_drc_missing_or_disagreeing_fails():
    with pytest.raises(flow.BenchError):
        flow.drc_count("routing done\n", "")
    with pytest.raises(flow.BenchError):
        flow.drc_count("Number of violations = 0.\n", "violation type: Short\n")


# ---------------------------------------------------------------- timing figures

def test_timing_figures_read_each_corner():
    figures = flow.timing_figures(TIMING)
    assert figures["setup_slack_slow_ps"] == 12.5 and figures["setup_slack_fast_ps"] == 300.25
    assert figures["hold_slack_fast_ps"] == -3.75 and figures["hold_slack_slow_ps"] == 40.0
    assert figures["cell_area_um2"] == 6123.4
    assert figures["cells"] == 41000 and figures["flops"] == 4732


def test_timing_figure_missing_fails():
    with pytest.raises(flow.BenchError):
        flow.timing_figures(TIMING.replace("hold_slack_fast_ps = -3.75\n", ""))
    with pytest.raises(flow.BenchError):
        flow.timing_figures(TIMING.replace("cell_area_um2", "area"))


# ---------------------------------------------------------------- synthesis counts

def test_synth_counts():
    stat = """=== toril_logic ===
    30353 4.12E+03 cells
     1262    110.4   AND2x2_ASAP7_75t_R
     3644 1.38E+03   DFFASRHQNx1_ASAP7_75t_R
     1088  396.576   DFFHQx4_ASAP7_75t_R
"""
    assert flow.synth_counts(stat, "toril_logic") == (30353, 3644 + 1088)
    with pytest.raises(flow.BenchError):
        flow.synth_counts(stat, "lane_logic")
    with pytest.raises(flow.BenchError):
        flow.synth_counts(stat.replace("DFF", "XYZ"), "toril_logic")
