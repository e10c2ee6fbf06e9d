# ======================================================================================================
# test_rx_timing.py: the receive timing mismatch run's measurement (bench/rx_timing.py)
# ======================================================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blocks  # noqa: E402
import rx_timing  # noqa: E402

UI = rx_timing.UI
VDD = 0.7
HALF = VDD / 2
T = np.arange(0, 1400e-12, 0.25e-12)


def pulse(t, up, down, edge=2e-12, level=VDD):
    """0 -> level ramp at up, level -> 0 at down (edges centred on the times)."""
    return level * (np.clip((t - up + edge / 2) / edge, 0, 1) - np.clip((t - down + edge / 2) / edge, 0, 1))


def waves(width=18e-12, hold=45e-12, drop=None, wrong=None, double=None, peak=VDD, delay=40e-12, q_after=30e-12,
          no_toggle=None):
    """One copy's waves on the stimulus of the run: winners, holds, rck, rckd (low from 3 ps after rck's rise to
    5 ps after its fall), rdat and q (toggling q_after rck's rise) by construction."""
    _, decide, states = blocks.rx_stimulus(rx_timing.MOVES, rx_timing.T0, UI, rx_timing.EDGE, rx_timing.SKEW)
    w = {v: np.zeros_like(T) for v in rx_timing.VECS}
    w["rckd"] += VDD
    names = ("wa", "wb", "wc")
    start = [0.0] + [d + 5e-12 for d in decide]
    owners = [0] + list(states)
    for k, s in enumerate(owners):
        end = start[k + 1] if k + 1 < len(start) else T[-1] + 1e-12
        w[names[s]] += pulse(T, start[k], end)
        w["w" + names[s]] += pulse(T, start[k], end + hold)
    level, q = 0, 0
    rdat_t, q_t = [], []
    for k, d in enumerate(decide):
        r = d + delay
        if k != drop:
            w["rck"] += pulse(T, r, r + width, level=peak)
            w["rckd"] -= pulse(T, r + 3e-12, r + width + 5e-12)
            if k != no_toggle:
                q_t.append(r + q_after)
            if k == double:
                q_t.append(r + q_after + 10e-12)
        new = 1 if rx_timing.MOVES[k] > 0 else 0
        if k == wrong:
            new = 1 - new
        if new != level:
            rdat_t.append(r + 10e-12)
            level = new
    for tx in rdat_t:
        w["rdat"] = np.where(T >= tx, 1 - (w["rdat"] > HALF), w["rdat"] > HALF) * VDD
    for tx in q_t:
        w["q"] = np.where(T >= tx, 1 - (w["q"] > HALF), w["q"] > HALF) * VDD
    return decide, states, w


def test_clean_copy_gives_its_widths_holds_and_no_error():
    decide, states, w = waves()
    c = rx_timing.copy_figures(T, w, HALF, decide, states)
    assert len(c["width"]) == len(decide)
    assert np.allclose(c["width"], 18e-12, atol=0.3e-12)
    assert np.allclose(c["peak"], VDD)
    assert np.allclose(c["hold"], 45e-12, atol=0.3e-12)
    assert min(c["cover"]) == pytest.approx(45e-12, abs=0.3e-12)
    assert (c["rck_errors"], c["rdat_errors"], c["div_errors"]) == (0, 0, 0)
    assert c["sample"][0] == pytest.approx(20e-12, abs=0.3e-12)


def test_late_and_early_pulses_belong_to_their_transitions():
    for delay in (30e-12, 75e-12):
        decide, states, w = waves(delay=delay)
        c = rx_timing.copy_figures(T, w, HALF, decide, states)
        assert len(c["width"]) == len(decide)
        assert (c["rck_errors"], c["rdat_errors"], c["div_errors"]) == (0, 0, 0)


def test_missing_pulse_wrong_rdat_and_double_toggle_are_counted():
    decide, states, w = waves(drop=5)
    c = rx_timing.copy_figures(T, w, HALF, decide, states)
    assert c["rck_errors"] == 1 and len(c["width"]) == len(decide) - 1
    decide, states, w = waves(wrong=7)
    assert rx_timing.copy_figures(T, w, HALF, decide, states)["rdat_errors"] >= 1
    decide, states, w = waves(double=3)
    assert rx_timing.copy_figures(T, w, HALF, decide, states)["div_errors"] == 1


def test_a_toggle_after_the_next_rck_rise_is_its_own_pulse_and_a_missing_one_counts():
    decide, states, w = waves(q_after=85e-12)
    c = rx_timing.copy_figures(T, w, HALF, decide, states)
    assert c["div_errors"] == 0
    assert max(c["latency"]) == pytest.approx(85e-12, abs=0.3e-12)
    decide, states, w = waves(no_toggle=6)
    assert rx_timing.copy_figures(T, w, HALF, decide, states)["div_errors"] >= 1


def test_decisions_are_the_later_comparator_output_of_each_copy():
    points, decide, _ = blocks.rx_stimulus(rx_timing.MOVES, rx_timing.T0, UI, rx_timing.EDGE, rx_timing.SKEW)
    for lag in (3e-12, 12e-12):
        w = {c: VDD * np.interp(T - lag, [p[0] for p in pts], [p[1] for p in pts]) for c, pts in points.items()}
        assert np.allclose(rx_timing.decisions(T, w, HALF, decide), decide + lag, atol=0.3e-12)
    with pytest.raises(RuntimeError):
        rx_timing.decisions(T, {c: np.zeros_like(T) for c in points}, HALF, decide)


def test_low_peak_and_short_hold_show():
    decide, states, w = waves(peak=0.6, hold=12e-12)
    c = rx_timing.copy_figures(T, w, HALF, decide, states)
    assert max(c["peak"]) == pytest.approx(0.6, abs=1e-3)
    assert min(c["hold"]) == pytest.approx(12e-12, abs=0.3e-12)
    assert min(c["cover"]) == pytest.approx(12e-12, abs=0.3e-12)


def _copy(widths, peak=0.7, errors=(0, 0, 0), needs=None):
    return {"width": list(widths), "peak": [peak], "hold": [40e-12], "cover": [35e-12], "latency": [70e-12],
            "needs": needs,
            "sample": (20e-12, 30e-12), "rck_errors": errors[0], "rdat_errors": errors[1], "div_errors": errors[2]}


NEEDS = {"hold_max": 60e-12, "win_need": 33e-12, "win_need_charge": 30e-12, "win_need_stale": 33e-12}


def test_figures_pick_the_worst_in_either_order_and_sum_errors():
    a, b = _copy([17e-12, 19e-12], needs=NEEDS), _copy([16e-12, 21e-12], peak=0.63, errors=(1, 2, 3))
    for per_copy in ([a, b], [b, a]):
        f = rx_timing.figures(per_copy, VDD)
        assert f["rck_width_min_ps"] == pytest.approx(16.0)
        assert f["rck_width_max_ps"] == pytest.approx(21.0)
        assert f["rck_width_mean_ps"] == pytest.approx(18.25)
        assert f["rck_width_sigma_ps"] == pytest.approx(np.std([18.0, 18.5], ddof=1))
        assert f["rck_width_hi4_ps"] - f["rck_width_lo4_ps"] == pytest.approx(8 * f["rck_width_sigma_ps"])
        assert f["rck_peak_min_frac"] == pytest.approx(0.9)
        assert (f["rck_errors"], f["rdat_errors"], f["div_errors"]) == (1, 2, 3)
        assert f["samples"] == 2
        assert f["hold_errors"] == 1 and f["win_need_max_ps"] == pytest.approx(33.0)
    assert "win_need_max_ps" not in rx_timing.figures([b], VDD)


def test_figures_of_no_pulse_raise():
    with pytest.raises(RuntimeError):
        rx_timing.figures([dict(_copy([]), peak=[])], VDD)


CELL = """.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=8
.ends inv
"""


def test_copies_carry_seeds_of_their_own():
    text = "".join(rx_timing.offset.mismatched(CELL, "inv", f"inv_m{k}", rx_timing.seed(k, 0)) for k in range(3))
    shifts = [line.split("delvtrand=")[1] for line in text.splitlines() if "delvtrand=" in line]
    assert len(shifts) == 6 and len(set(shifts)) == 6
    assert len({rx_timing.seed(k, c) for k in range(rx_timing.SAMPLES) for c in range(len(rx_timing.CELLS))}) \
        == rx_timing.SAMPLES * len(rx_timing.CELLS)


def test_operating_point_values_skip_sources_and_need_every_copy():
    log = "xcab = 7.000000e-01\nblocks_deck_done = 1\nrck_0 = 1.2e-05\nxtdd_0.m = 6.9e-01\nrck_1 = 2e-05\nvdd#branch = -1e-3\n"
    values = rx_timing.node_values(log, [0, 1])
    assert values == {"rck_0": 1.2e-05, "xtdd_0.m": 0.69, "rck_1": 2e-05}
    with pytest.raises(RuntimeError):
        rx_timing.node_values(log, [0, 1, 2])


def test_copy_zero_point_given_to_other_copies():
    values = {"rck_0": 0.01, "xtdd_0.rckk": 0.7, "xbias_0.in1": 0.3, "blocks_deck_done": 1.0}
    out = rx_timing.every_copy(values, [3])
    assert out == {"rck_3": 0.01, "xtdd_3.rckk": 0.7, "xbias_3.in1": 0.3}
    with pytest.raises(RuntimeError):
        rx_timing.every_copy({"vdd": 0.7}, [1])
