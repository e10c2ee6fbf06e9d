# ======================================================================================================
# test_measure.py: the lane bench's waveform measurements
# ======================================================================================================
"""Tests of toril/measure.py on the hand-made cases of tests/cases/ (made by tests/cases/make_cases.py).

Every expected value is worked out by hand in the comment beside it, from the corner lists of the case;
none comes from the code under test. Times in the comments are in ps.
"""
from pathlib import Path

import numpy as np
import pytest

from toril import measure as m

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def load(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#", unpack=True)


# ---- crossings, pulse widths ------------------------------------------------------------------------

def test_crossings_pulse_train():
    t, v = load("pulse_train.csv")
    # 10 ps ramps 0 <-> 0.7 V cross 0.35 V halfway: ramps start (rise) 20, 80, 130, 190 -> 25, 85, 135, 195;
    # (fall) 0, 50, 100, 175 -> 5, 55, 105, 180.
    assert m.crossings(t, v, 0.35, "rise") == pytest.approx(np.array([25, 85, 135, 195]) * PS, abs=1e-18)
    assert m.crossings(t, v, 0.35, "fall") == pytest.approx(np.array([5, 55, 105, 180]) * PS, abs=1e-18)
    assert m.crossings(t, v, 0.35, "both") == pytest.approx(
        np.array([5, 25, 55, 85, 105, 135, 180, 195]) * PS, abs=1e-18)


def test_crossings_off_midpoint():
    t, v = load("pulse_train.csv")
    # level 0.2 V: a rise crosses 10 ps * 0.2/0.7 = 2.857142857 ps after its start: 20 + 2.857142857
    assert m.crossings(t, v, 0.2, "rise")[0] == pytest.approx(22.857142857e-12, abs=1e-20)


def test_crossings_none_is_empty():
    t, v = load("pulse_train.csv")
    # the waveform never exceeds 0.7 V: no crossing of 0.8 V in either direction
    assert m.crossings(t, v, 0.8, "both").size == 0


def test_crossings_touching_is_no_crossing():
    # high means v > level: a peak that only reaches the level (0.35 V) does not cross it; one that goes
    # 0.01 V above crosses twice, at 1 + 0.35/0.36 ps and 2 + 0.01/0.36 ps
    t = np.array([0, 1, 2, 3]) * PS
    assert m.crossings(t, [0, 0.35, 0.35, 0], 0.35, "both").size == 0
    assert m.crossings(t, [0, 0, 0.36, 0], 0.35, "both") == pytest.approx(
        np.array([1 + 0.35 / 0.36, 2 + 0.01 / 0.36]) * PS, abs=1e-21)


def test_crossings_bad_direction_raises():
    t, v = load("pulse_train.csv")
    with pytest.raises(ValueError):
        m.crossings(t, v, 0.35, "up")


def test_pulse_widths_pulse_train():
    t, v = load("pulse_train.csv")
    # complete pulses rise/fall at 0.35 V: 25->55, 85->105, 135->180 = 30, 20, 45 ps; the pulse high at t = 0
    # (falls at 5) and the last rise at 195 (never falls) are incomplete and left out.
    assert m.pulse_widths(t, v, 0.35) == pytest.approx(np.array([30, 20, 45]) * PS, abs=1e-18)


def test_pulse_widths_other_level():
    t, v = load("pulse_train.csv")
    # at 0.2 V a rise crosses 10 ps * 0.2/0.7 = 2.857143 ps after its ramp start, a fall 10 ps * 0.5/0.7 =
    # 7.142857 ps after its ramp start: width = (fall start - rise start) + 4.285714286 ps
    # = 34.285714286, 24.285714286, 49.285714286 ps
    assert m.pulse_widths(t, v, 0.2) == pytest.approx(
        np.array([34.285714286, 24.285714286, 49.285714286]) * PS, abs=1e-20)


def test_pulse_widths_no_complete_pulse_raises():
    # a single step: one rise, no fall -> no complete pulse
    with pytest.raises(ValueError):
        m.pulse_widths([0, 1e-12, 2e-12, 3e-12], [0, 0, 0.7, 0.7], 0.35)
    # flat below the level: no crossing at all
    with pytest.raises(ValueError):
        m.pulse_widths([0, 1e-12], [0.1, 0.1], 0.35)
    # high at start, falls once: only an incomplete pulse
    t, v = load("pulse_train.csv")
    with pytest.raises(ValueError):
        m.pulse_widths(t[:20], v[:20], 0.35)


def test_bad_time_vector_raises():
    with pytest.raises(ValueError):
        m.crossings([0, 2e-12, 1e-12], [0, 1, 0], 0.5)          # not increasing
    with pytest.raises(ValueError):
        m.crossings([0, 1e-12], [0, 1, 0], 0.5)                 # lengths differ
    with pytest.raises(ValueError):
        m.crossings([0, 1e-12, 2e-12], [0, np.nan, 0], 0.5)     # not finite


# ---- sample, sample_bus, words ----------------------------------------------------------------------

def test_sample_interpolates():
    t, v = load("pulse_train.csv")
    # on the rise 20..30 ps: at 22.5 ps, 0.7 * 2.5/10 = 0.175 V; at 40 ps (flat top) 0.7 V
    assert m.sample(t, v, [22.5e-12, 40e-12]) == pytest.approx([0.175, 0.7], abs=1e-12)


def test_sample_outside_raises():
    t, v = load("pulse_train.csv")
    with pytest.raises(ValueError):
        m.sample(t, v, [250e-12])                                # the case ends at 200 ps


def test_sample_bus_words():
    t, *q = load("bus.csv")
    # word k is held from 100k+10 to 100(k+1) ps: sampled at 50, 150, 250, 350 ps the words of the case
    words = m.sample_bus(t, q, np.array([50, 150, 250, 350]) * PS, 0.35)
    assert words.tolist() == [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1],
                              [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 0, 1, 1]]


def test_sample_bus_on_an_edge_raises():
    t, *q = load("bus.csv")
    # at 105 ps q0 falls through 0.35 V (ramp 100..110 ps): within 50 mV of the level -> undecided
    with pytest.raises(ValueError):
        m.sample_bus(t, q, [105e-12], 0.35, margin=0.05)


# ---- symbol_states ----------------------------------------------------------------------------------

def test_symbol_states_onehot():
    t, sa, sb, sc = load("tx_onehot.csv")
    # new wire rises through 0.35 V 5 ps after each transition at 50, 130, 210, 290, 370 ps;
    # states B, C, B, A, C = 1, 2, 1, 0, 2 (A, high at the start, is start-up, not a symbol)
    times, states = m.symbol_states(t, sa, sb, sc, 0.35)
    assert times == pytest.approx(np.array([55, 135, 215, 295, 375]) * PS, abs=1e-18)
    assert states.tolist() == [1, 2, 1, 0, 2]


def test_symbol_states_overlap_beyond_tolerance_raises():
    t, sa, sb, sc = load("tx_onehot.csv")
    # each old wire falls through 0.35 V at T+7, 2 ps after the new one rises (T+5): two high for 2 ps > 1 ps
    with pytest.raises(ValueError):
        m.symbol_states(t, sa, sb, sc, 0.35, tol=1e-12)


def test_symbol_states_two_high_raises():
    t, sa, sb, sc = load("tx_late_fall.csv")
    # C rises at 135, B falls at 165: two high for 30 ps > 10 ps
    with pytest.raises(ValueError):
        m.symbol_states(t, sa, sb, sc, 0.35, tol=10e-12)


def test_symbol_states_none_high_raises():
    t, sa, sb, sc = load("tx_gap.csv")
    # C falls at 195, B rises at 215: none high for 20 ps > 10 ps
    with pytest.raises(ValueError):
        m.symbol_states(t, sa, sb, sc, 0.35, tol=10e-12)


def test_symbol_states_repeat_raises():
    t, sa, sb, sc = load("tx_glitch.csv")
    # B dips 251..253 ps (2 ps, within tol) and rises again: B, B in a row is no rotation
    with pytest.raises(ValueError):
        m.symbol_states(t, sa, sb, sc, 0.35, tol=10e-12)


def test_symbol_states_startup_not_judged():
    # all three high at t = 0; C falls at 20.5, B at 40.5 (two high for 40 ps: start-up, before any rise);
    # B rises at 59.5 (the first symbol), A falls at 60.5 (two high for 1 ps, within 10 ps)
    t = np.array([0, 20, 21, 40, 41, 59, 60, 61, 100]) * PS
    sa = [.7, .7, .7, .7, .7, .7, .7, 0, 0]
    sb = [.7, .7, .7, .7, 0, 0, .7, .7, .7]
    sc = [.7, .7, 0, 0, 0, 0, 0, 0, 0]
    times, states = m.symbol_states(t, sa, sb, sc, 0.35, tol=10e-12)
    assert times == pytest.approx([59.5e-12], abs=1e-18)
    assert states.tolist() == [1]


def test_symbol_states_no_rise_raises():
    t = np.array([0, 1, 2]) * PS
    with pytest.raises(ValueError):
        m.symbol_states(t, [0.7, 0.7, 0.7], [0, 0, 0], [0, 0, 0], 0.35)


# ---- eye_height -------------------------------------------------------------------------------------

# three_wire_eye.csv: symbols at T_k = 20 + 80k ps, states A B C B A C A B; each wire moves linearly from its
# value in symbol k-1 (at 50 + 80k ps) to its value in symbol k (at 130 + 80k ps). High 0.30, low 0.15 V,
# except symbol 3 (B high 0.28), symbol 5 (C; A at 0.18), symbol 6 (A high 0.20).
EYE_T = (20 + 80 * np.arange(8)) * PS
EYE_S = np.array([0, 1, 2, 1, 0, 2, 0, 1])
UI = 80 * PS


def test_eye_height_default_span():
    t, va, vb, vc = load("three_wire_eye.csv")
    # span 0..240 ps: a symbol is used when T_k + 240 <= 700 ps, i.e. k <= 5: 6 used, 2 skipped (6, 7).
    # Each symbol's figure peaks when its own values are reached, phi = 110 ps (130 - 20), and falls off on
    # both sides (the high wire is low in the neighbouring symbols). At 110 ps the figures are
    # 0.15, 0.15, 0.15, 0.28-0.15 = 0.13, 0.15, min(0.30-0.18, 0.30-0.15) = 0.12 -> eye 0.12 V, set by k = 5.
    r = m.eye_height(t, va, vb, vc, EYE_T, EYE_S, UI)
    assert r["eye"] == pytest.approx(0.12, abs=1e-9)
    assert r["phase"] == pytest.approx(110e-12, abs=0.25e-12)
    assert (r["used"], r["skipped"], r["worst"]) == (6, 2, 5)


def test_eye_height_span_short_of_peak():
    t, va, vb, vc = load("three_wire_eye.csv")
    # span 0..100 ps: T_k + 100 <= 700 for all 8 symbols, all used. Every figure rises over 30..110 ps, so the
    # best phase is the end, 100 ps: each sample is 0.875 of symbol k and 0.125 of symbol k-1.
    # Symbol 6 (A; symbol 5 had A 0.18, B 0.15, C 0.30): V_A = 0.875*0.20 + 0.125*0.18 = 0.1975,
    # V_B = 0.15, V_C = 0.875*0.15 + 0.125*0.30 = 0.16875 -> min(0.0475, 0.02875) = 0.02875 V.
    # The others are larger (symbol 5: 0.28125 - 0.195 = 0.08625; symbol 3: 0.26375 - 0.16875 = 0.095).
    r = m.eye_height(t, va, vb, vc, EYE_T, EYE_S, UI, latency_span=(0, 100e-12))
    assert r["eye"] == pytest.approx(0.02875, abs=1e-9)
    assert r["phase"] == pytest.approx(100e-12, abs=1e-18)
    assert (r["used"], r["skipped"], r["worst"]) == (8, 0, 6)


def test_eye_height_closed_is_negative():
    t, va, vb, vc = load("three_wire_eye.csv")
    # phase fixed at 190 ps (span 190..190); used: T_k + 190 <= 700 -> k <= 6, 7 symbols. Symbol k is sampled
    # at 210 + 80k ps, the corner where symbol k+1's values sit, so its own wire is judged against them:
    # k=0 A vs (A.15 B.30 C.15) -0.15; k=1 B vs (C.30) -0.15; k=2 C vs (B.28) -0.13; k=3 B vs (A.30) -0.15;
    # k=4 A.18 vs C.30 -0.12; k=5 C.15 vs A.20 -0.05; k=6 A vs B.30 -0.15. Smallest -0.15 V.
    r = m.eye_height(t, va, vb, vc, EYE_T, EYE_S, UI, latency_span=(190e-12, 190e-12))
    assert r["eye"] == pytest.approx(-0.15, abs=1e-9)
    assert r["phase"] == pytest.approx(190e-12, abs=1e-18)
    assert r["used"] == 7           # (the worst symbol is a tie of k = 0, 1, 3, 6: not asserted)


def test_eye_height_no_symbol_inside_raises():
    t, va, vb, vc = load("three_wire_eye.csv")
    # span 0..800 ps: T_k + 800 > 700 ps for every symbol
    with pytest.raises(ValueError):
        m.eye_height(t, va, vb, vc, EYE_T, EYE_S, UI, latency_span=(0, 800e-12))


def test_eye_height_bad_state_raises():
    t, va, vb, vc = load("three_wire_eye.csv")
    with pytest.raises(ValueError):
        m.eye_height(t, va, vb, vc, EYE_T, np.array([0, 1, 2, 3, 0, 2, 0, 1]), UI)


# ---- energy -----------------------------------------------------------------------------------------

def test_supply_power_sign():
    # ngspice: a supply delivering 10 mA at 0.7 V shows i(vdd) = -10 mA; p = -0.7 * -0.01 = +7 mW
    assert m.supply_power(0.7, -0.01) == pytest.approx(7e-3)


def test_energy_per_bit_on_grid():
    t, v, i = load("power.csv")
    p = m.supply_power(v, i)
    # 10..90 ps: base 7 mW * 80 ps = 560 fJ; triangle 0.5 * 20 ps * 20 mA * 0.7 V = 140 fJ; total 700 fJ,
    # over 4 bits 175 fJ/bit
    assert m.energy_per_bit(t, p, 10e-12, 90e-12, 4) == pytest.approx(175e-15, rel=1e-9)


def test_energy_per_bit_off_grid():
    t, v, i = load("power.csv")
    p = m.supply_power(v, i)
    # 10..52.5 ps: base 7 mW * 42.5 ps = 297.5 fJ; triangle current 40..50: 0.5*10 ps*20 mA = 100 fC,
    # 50..52.5: 2.5 ps * (20 + 17.5)/2 mA = 46.875 fC; (146.875 fC) * 0.7 V = 102.8125 fJ; total 400.3125 fJ
    assert m.energy_per_bit(t, p, 10e-12, 52.5e-12, 1) == pytest.approx(400.3125e-15, rel=1e-9)
    # 10.5..90.25 ps: base 7 mW * 79.75 ps = 558.25 fJ + 140 fJ = 698.25 fJ
    assert m.energy_per_bit(t, p, 10.5e-12, 90.25e-12, 1) == pytest.approx(698.25e-15, rel=1e-9)


def test_energy_per_bit_bad_inputs_raise():
    t, v, i = load("power.csv")
    p = m.supply_power(v, i)
    for args in [(10e-12, 150e-12, 1),          # stops after the waveform (100 ps)
                 (50e-12, 50e-12, 1),           # empty interval
                 (10e-12, 90e-12, 0),           # no bits
                 (10e-12, 90e-12, 2.5)]:        # not a whole number of bits
        with pytest.raises(ValueError):
            m.energy_per_bit(t, p, *args)


# ---- settle_delay -----------------------------------------------------------------------------------

def test_settle_delay_rising_edges():
    t, ref, sig = load("settle.csv")
    # ref rises at 45, 125, 205, 285, 365; sig crosses at 20, 103, 262. Look-back 60 ps:
    # 45-20 = 25, 125-103 = 22, 205: last 103 is 102 ago (skip), 285-262 = 23, 365: 103 ago (skip)
    r = m.settle_delay(t, ref, 0.35, sig, 0.35, max_lookback=60e-12)
    assert r["delays"] == pytest.approx(np.array([25, 22, 23]) * PS, abs=1e-18)
    assert r["edges"] == pytest.approx(np.array([45, 125, 285]) * PS, abs=1e-18)
    assert r["min"] == pytest.approx(22e-12, abs=1e-18)
    assert r["max"] == pytest.approx(25e-12, abs=1e-18)
    assert r["skipped"] == 2


def test_settle_delay_falling_edges():
    t, ref, sig = load("settle.csv")
    # ref falls at 85, 165, 245, 325; look-back 70 ps: 85-20 = 65, 165-103 = 62, 245: 142 (skip), 325-262 = 63
    r = m.settle_delay(t, ref, 0.35, sig, 0.35, max_lookback=70e-12, ref_direction="fall")
    assert r["delays"] == pytest.approx(np.array([65, 62, 63]) * PS, abs=1e-18)
    assert (r["min"], r["max"], r["skipped"]) == (pytest.approx(62e-12, abs=1e-18),
                                                  pytest.approx(65e-12, abs=1e-18), 1)


def test_settle_delay_none_within_lookback_raises():
    t, ref, sig = load("settle.csv")
    # shortest delay is 22 ps: a 20 ps look-back finds no crossing for any edge
    with pytest.raises(ValueError):
        m.settle_delay(t, ref, 0.35, sig, 0.35, max_lookback=20e-12)
