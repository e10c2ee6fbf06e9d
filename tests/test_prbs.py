# ======================================================================================================
# test_prbs.py: PRBS patterns and the bit-error count
# ======================================================================================================
"""Tests of toril/prbs.py on the hand-made bit cases of tests/cases/ (made by tests/cases/make_cases.py).

prbs7_tx.txt is PRBS7 from the all-ones seed, 430 bits, written by make_cases.py's own recurrence (not by
toril.prbs). Every expected count is worked out by hand in the comment beside it. The slip counts use one fact
of an m-sequence (shift and add): s[n] XOR s[n+1] is PRBS7 again, so over any 127 consecutive n it is 1 in
exactly 64 places.
"""
from pathlib import Path

import numpy as np
import pytest

from toril import prbs

CASES = Path(__file__).resolve().parent / "cases"


def bits(name):
    lines = (CASES / name).read_text().splitlines()
    return np.array([int(c) for line in lines if not line.startswith("#") for c in line.strip()], dtype=int)


TX = bits("prbs7_tx.txt")


# ---- generators -------------------------------------------------------------------------------------

def test_prbs7_first_bits_by_hand():
    # seed 0x7F: s[-7..-1] = 1. s[0..5] = 1^1 = 0; s[6] = s[-1]^s[0] = 1; s[7..11] = s[0..4]^s[1..5] = 0;
    # s[12] = s[5]^s[6] = 1; s[13] = s[6]^s[7] = 1; s[14..17] = 0; s[18] = s[11]^s[12] = 1;
    # s[19] = s[12]^s[13] = 0; s[20] = s[13]^s[14] = 1  ->  0000001 0000011 0000101
    assert prbs.prbs7(21).tolist() == [int(c) for c in "000000100000110000101"]


def test_prbs7_matches_case_file():
    assert prbs.prbs7(430).tolist() == TX.tolist()


def test_prbs7_period_and_balance():
    s = prbs.prbs7(254)
    # a maximal-length 7-bit sequence: period 2^7 - 1 = 127, 64 ones and 63 zeros, no shorter period
    assert s[:127].tolist() == s[127:].tolist()
    assert int(s[:127].sum()) == 64
    assert all(s[:127].tolist() != s[p:p + 127].tolist() for p in range(1, 127))


def test_prbs15_first_bits_by_hand():
    # seed 0x7FFF: s[0..13] = 1^1 = 0; s[14] = s[-1]^s[0] = 1; s[15..27] = s[0..12]^s[1..13] = 0;
    # s[28] = s[13]^s[14] = 1; s[29] = s[14]^s[15] = 1
    assert prbs.prbs15(30).tolist() == [0] * 14 + [1] + [0] * 13 + [1, 1]


def test_prbs15_period_and_balance():
    s = prbs.prbs15(2 * 32767)
    # period 2^15 - 1 = 32767 with 16384 ones
    assert s[:32767].tolist() == s[32767:].tolist()
    assert int(s[:32767].sum()) == 16384


def test_prbs_bad_seed_raises():
    for f, seed in [(prbs.prbs7, 0), (prbs.prbs7, 0x80), (prbs.prbs15, 0), (prbs.prbs15, 0x8000)]:
        with pytest.raises(ValueError):
            f(10, seed=seed)


def test_shift_and_add_fact():
    # the fact the slip counts rely on, checked on the case file: 64 differences in 127 neighbouring pairs
    assert int(np.sum(TX[258:385] != TX[259:386])) == 64


# ---- align_and_count --------------------------------------------------------------------------------

def test_clean():
    # rx = tx[5:405]: lag 5, window 381 from rx[0]: all 381 compared, none wrong
    r = prbs.align_and_count(bits("rx_clean.txt"), TX)
    assert (r["lag"], r["errors"], r["compared"], r["missing"]) == (5, 0, 381, 0)


def test_one_bit_flipped():
    # rx[100] and rx[390] flipped; the window is rx[0..380], so only rx[100] counts: 1 error
    r = prbs.align_and_count(bits("rx_flip.txt"), TX)
    assert (r["lag"], r["errors"], r["compared"], r["missing"]) == (5, 1, 381, 0)


def test_one_bit_deleted():
    # rx = tx[5:259] + tx[260:406]. Lag 5 matches rx[0..253] (254 bits) and about half of the 146 after;
    # lag 6 matches the 146 after and 126 of the 254 before (two periods of s[n] vs s[n+1]: 254 - 128):
    # lag 5 wins. In the window rx[254 + j] = tx[260 + j] is compared with tx[259 + j], j = 0..126: pairs
    # (n, n+1) for n = 259..385, one full period -> 64 wrong.
    r = prbs.align_and_count(bits("rx_delete.txt"), TX)
    assert (r["lag"], r["errors"], r["compared"], r["missing"]) == (5, 64, 381, 0)


def test_one_bit_inserted():
    # rx = tx[5:259] + [tx[258]] + tx[259:404]. Lag 5 as above. In the window rx[254] = tx[258] meets tx[259]
    # and rx[255 + j] = tx[259 + j] meets tx[260 + j], j = 0..125: pairs (n, n+1) for n = 258..384, one full
    # period -> 64 wrong.
    r = prbs.align_and_count(bits("rx_insert.txt"), TX)
    assert (r["lag"], r["errors"], r["compared"], r["missing"]) == (5, 64, 381, 0)


def test_short_rx_counts_missing():
    # rx = tx[5:305], 300 bits: lag 5 (300 equal; lag 132 has only 430 - 132 = 298 pairs); the window lacks
    # 381 - 300 = 81 bits -> 81 missing, 81 errors
    r = prbs.align_and_count(bits("rx_short.txt"), TX)
    assert (r["lag"], r["errors"], r["compared"], r["missing"], r["wrong"]) == (5, 81, 300, 81, 0)


def test_leading_garbage_negative_lag():
    # rx = 16 zeros + tx[0:384]: rx[i] = tx[i - 16], lag -16; the window starts at rx[16] (the first with a
    # partner) and compares rx[16..396] with tx[0..380]: 381 compared, 0 wrong
    r = prbs.align_and_count(bits("rx_lead.txt"), TX)
    assert (r["lag"], r["errors"], r["compared"], r["missing"]) == (-16, 0, 381, 0)


def test_ambiguous_short_raises():
    # "101" occurs at many places of PRBS7 (every non-zero 3-bit pattern 16 times a period): a tie
    with pytest.raises(ValueError):
        prbs.align_and_count(bits("rx_ambiguous.txt"), TX)


def test_periodic_tie_raises_and_max_lag_resolves():
    rx = bits("rx_periodic.txt")
    # rx = tx[5:105]: lags 5, 132 and 259 each match all 100 bits (period 127) -> tie
    with pytest.raises(ValueError):
        prbs.align_and_count(rx, TX)
    # bounded to |lag| <= 60 only lag 5 remains; 100 compared, 381 - 100 = 281 missing
    r = prbs.align_and_count(rx, TX, max_lag=60)
    assert (r["lag"], r["errors"], r["compared"], r["missing"]) == (5, 281, 100, 281)


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        prbs.align_and_count([], TX)
    with pytest.raises(ValueError):
        prbs.align_and_count([0, 1, 2], TX)
    with pytest.raises(ValueError):
        prbs.align_and_count(TX[5:100], TX, window=0)


# ---- words_to_bits ----------------------------------------------------------------------------------

def test_words_to_bits():
    w = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1]]
    # q0 oldest: rows in order; q7 oldest: each row reversed
    assert prbs.words_to_bits(w).tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]
    assert prbs.words_to_bits(w, order="q7_first").tolist() == [0, 0, 0, 0, 0, 0, 0, 1,
                                                                1, 0, 0, 0, 0, 1, 1, 0]


def test_words_to_bits_bad_raises():
    with pytest.raises(ValueError):
        prbs.words_to_bits([[1, 0, 1]])                      # not 8 wide
    with pytest.raises(ValueError):
        prbs.words_to_bits([[2, 0, 0, 0, 0, 0, 0, 0]])       # not a bit
    with pytest.raises(ValueError):
        prbs.words_to_bits([[1, 0, 0, 0, 0, 0, 0, 0]], order="msb")
