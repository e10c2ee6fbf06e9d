# ======================================================================================================
# test_agreement.py: decision times and agreement figures
# ======================================================================================================
import numpy as np
import pytest

from toril import agreement as ag

PS = 1e-12
T = np.arange(0, 400) * PS                       # 1 ps grid, 0..399 ps


def step(at, up, start_high=None):
    """A 0/0.7 V output with a 2 ps linear edge starting at `at` ps (None: no edge)."""
    high0 = (not up) if start_high is None else start_high
    v = np.full(T.size, 0.7 if high0 else 0.0)
    if at is not None:
        ramp = np.clip((T / PS - at) / 2.0, 0, 1)
        v = 0.7 * ramp if up else 0.7 * (1 - ramp)
    return v


# ---------------------------------------------------------------- deciding comparators

def test_deciding_pairs():
    # A -> B: cab (A above B) goes low, cbc (B above C) goes high
    assert ag.deciding(0, 1) == [(0, False), (1, True)]
    # A -> C: cca (C above A) goes high, cbc (B above C) goes low
    assert ag.deciding(0, 2) == [(2, True), (1, False)]
    # C -> B: cbc goes high (B above C), cab goes low (B above A)
    assert ag.deciding(2, 1) == [(1, True), (0, False)]


@pytest.mark.parametrize("old,new", [(0, 0), (3, 1), (1, -1)])
def test_deciding_garbled(old, new):
    with pytest.raises(ValueError):
        ag.deciding(old, new)


# ---------------------------------------------------------------- decision times

def test_later_of_two_both_orders():
    # A -> B at 100 ps: cab falls at 130 (crosses 0.35 V at 131), cbc rises at 150 (151): decision 151
    outs = [step(130, False), step(150, True), step(None, False, start_high=False)]
    k, times = ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 0.0, 100 * PS)
    assert list(k) == [1]
    assert times[0] == pytest.approx(151 * PS, abs=1e-16)
    # the other order: cab at 160 (161), cbc at 120 (121): decision 161
    outs = [step(160, False), step(120, True), step(None, False, start_high=False)]
    assert ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 0.0, 100 * PS)[1][0] == pytest.approx(161 * PS,
                                                                                                     abs=1e-16)


def test_comparator_already_at_level_adds_nothing():
    # A -> B: cbc already high before the symbol (two-low-wires state left it high); cab falls at 140 (141)
    outs = [step(140, False), step(None, True, start_high=True), step(None, False, start_high=False)]
    assert ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 0.0, 100 * PS)[1][0] == pytest.approx(141 * PS,
                                                                                                     abs=1e-16)


def test_missed_decision_raises():
    # A -> B but cbc stays low: the decision never comes
    outs = [step(140, False), step(None, True, start_high=False), step(None, False, start_high=False)]
    with pytest.raises(ValueError, match="cbc"):
        ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 0.0, 100 * PS)


def test_lead_and_first_crossing():
    # A -> B at 100 ps, window from 100 + 20: cab falls at 130 (131) and rises again at 200 (the next symbol's
    # edge, 201); cbc rises at 150 (151). The first crossing into the new level counts: 151, not 201.
    cab = step(130, False)
    cab[T / PS >= 200] = 0.7 * np.clip((T[T / PS >= 200] / PS - 200) / 2.0, 0, 1)
    outs = [cab, step(150, True), step(None, False, start_high=False)]
    assert ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 20 * PS, 150 * PS)[1][0] == \
        pytest.approx(151 * PS, abs=1e-16)
    # a lead past both edges: each is at its new level at the window's start, so no time (NaN)
    assert np.isnan(ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 60 * PS, 30 * PS)[1][0])


def test_window_past_the_wave_is_left_out():
    outs = [step(130, False), step(150, True), step(None, False, start_high=False)]
    with pytest.raises(ValueError, match="no transition"):
        ag.decision_times(T, outs, [0, 350 * PS], [0, 1], 0.35, 0.0, 100 * PS)


def test_garbled_inputs():
    outs = [step(130, False), step(150, True)]
    with pytest.raises(ValueError):
        ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 0.0, 100 * PS)
    outs = [step(130, False), step(150, True), np.full(T.size, np.nan)]
    with pytest.raises(ValueError):
        ag.decision_times(T, outs, [0, 100 * PS], [0, 1], 0.35, 0.0, 100 * PS)


# ---------------------------------------------------------------- figures

def test_eye_error_both_orders():
    assert ag.eye_error_pct(90e-3, 100e-3) == pytest.approx(10.0)
    assert ag.eye_error_pct(100e-3, 90e-3) == pytest.approx(100 / 9)
    with pytest.raises(ValueError):
        ag.eye_error_pct(90e-3, -1e-3)
    with pytest.raises(ValueError):
        ag.eye_error_pct(np.nan, 90e-3)


def test_rms_error_known():
    # differences 1, -3, (NaN skipped), 2 ps: rms sqrt((1 + 9 + 4) / 3) = 2.1602 ps, mean 0
    rms, mean, n = ag.rms_error(np.array([11, 7, np.nan, 32]) * PS, np.array([10, 10, 20, 30]) * PS)
    assert rms == pytest.approx(np.sqrt(14 / 3) * PS, rel=1e-9)
    assert mean == pytest.approx(0.0, abs=1e-20)
    assert n == 3
    with pytest.raises(ValueError):
        ag.rms_error([np.nan], [1.0])
    with pytest.raises(ValueError):
        ag.rms_error([1.0, 2.0], [1.0])
