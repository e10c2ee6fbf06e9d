# ======================================================================================================
# test_des_keep.py: the slow latches' keep margin and the word reading of bench/des_keep.py
# ======================================================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import des_keep  # noqa: E402
import rx_back_check as rxb  # noqa: E402

VDD = 0.7
TH = VDD / 2
T = np.arange(0, 3000e-12, 0.5e-12)
PERIOD = 312.5e-12          # ck3g2r's period


def clock(t, period=PERIOD, first_rise=100e-12, edge=4e-12):
    """A square clock, low until first_rise, high for half a period."""
    ph = np.mod(t - first_rise, period)
    up = np.clip(ph / edge, 0, 1) - np.clip((ph - period / 2) / edge, 0, 1)
    return VDD * np.where(t < first_rise, 0.0, up)


def test_held_levels_give_their_distance_from_half():
    """x held at 0.6 V (then 0.05 V) through every closed phase: margin 0.25 V (the 1), 0.30 V (the 0)."""
    c = clock(T)
    x = np.where(T < 1500e-12, 0.6, 0.05)
    m, n = des_keep.keep_margin(T, x, c, True, TH, start=0)
    assert m == pytest.approx(0.25, abs=1e-9)
    assert n >= 8
    m0, _ = des_keep.keep_margin(T, np.full_like(T, 0.05), c, False, TH, start=0)
    assert m0 == pytest.approx(0.30, abs=1e-9)


def test_a_droop_inside_the_closed_phase_is_the_margin():
    """A stored 1 sagging to 0.40 V 20 ps after one closing rise: 0.05 V; to 0.30 V: -0.05 V (lost)."""
    c = clock(T)
    rises = rxb.crossings(T, c, TH, True)
    for low, want in ((0.40, 0.05), (0.30, -0.05)):
        x = np.full_like(T, 0.65)
        dip = np.abs(T - (rises[3] + 20e-12)) < 5e-12
        x[dip] = low
        m, _ = des_keep.keep_margin(T, x, c, True, TH, start=0)
        assert m == pytest.approx(want, abs=1e-9)


def test_closing_edge_polarity_matters():
    """The same sag in the open phase (closing at the fall) is not judged: margin stays 0.30 V."""
    c = clock(T)
    rises = rxb.crossings(T, c, TH, True)
    x = np.full_like(T, 0.65)
    x[np.abs(T - (rises[3] + 20e-12)) < 5e-12] = 0.30
    m_fall, _ = des_keep.keep_margin(T, x, c, False, TH, start=0)
    m_rise, _ = des_keep.keep_margin(T, x, c, True, TH, start=0)
    assert m_fall == pytest.approx(0.30, abs=1e-9)
    assert m_rise == pytest.approx(-0.05, abs=1e-9)


def test_worst_of_unequal_droops_in_both_orders():
    c = clock(T)
    rises = rxb.crossings(T, c, TH, True)
    for a, b in ((0.45, 0.40), (0.40, 0.45)):
        x = np.full_like(T, 0.65)
        x[np.abs(T - (rises[2] + 30e-12)) < 3e-12] = a
        x[np.abs(T - (rises[5] + 30e-12)) < 3e-12] = b
        m, _ = des_keep.keep_margin(T, x, c, True, TH, start=0)
        assert m == pytest.approx(0.05, abs=1e-9)


def test_no_clock_edge_fails():
    with pytest.raises(ValueError):
        des_keep.keep_margin(T, np.full_like(T, 0.6), np.zeros_like(T), True, TH, start=0)


def words(bits, t_first=500e-12, period=625e-12):
    """rck1g6 and q0..q7 carrying the given bits, a word a period, q stable around each rise."""
    nw = len(bits) // 8
    t = np.arange(0, t_first + (nw - 0.5) * period, 1e-12)     # the last rise reads the last word
    rck = clock(t, period, t_first)
    q = np.zeros((len(t), 8))
    for w in range(nw + 1):
        lo = t_first + (w - 1) * period + period / 2 + 20e-12
        sel = (t >= lo) & (t < lo + period)
        for j in range(8):
            if w < nw:
                q[sel, j] = VDD * bits[8 * w + j]
    return t, rck, q


def test_word_reading_counts_wrong_bits():
    ref = rxb.prbs7(127)
    bits = [ref[(5 + i) % 127] for i in range(8 * 20)]
    t, rck, q = words(bits)
    err, n = des_keep.word_errors(t, rck, q, TH, tr=0)
    assert err == 0 and n > 120
    bad = list(bits)
    for i in (40, 41, 90):
        bad[i] ^= 1
    t, rck, q = words(bad)
    err, _ = des_keep.word_errors(t, rck, q, TH, tr=0)
    assert err == 3
