# ======================================================================================================
# prbs.py: PRBS patterns and the lane's bit-error count
# ======================================================================================================
"""PRBS patterns and the bit-error count of the lane bench.

Both generators are Fibonacci registers in time order, s[n] = s[n - N] XOR s[n - M] (PRBS7 7, 6 and
PRBS15 15, 14). Bit i of the seed is the bit sent i + 1 places before the first output.
"""
import numpy as np


# ---- generators -------------------------------------------------------------------------------------

def _lfsr(nbits, seed, n, m):
    nbits = int(nbits)
    if nbits < 0:
        raise ValueError(f"nbits must be >= 0, got {nbits}")
    seed = int(seed)
    if not 0 < seed < (1 << n):
        raise ValueError(f"seed must be a non-zero {n}-bit value (all zeros locks the register), got {seed:#x}")
    state = seed                      # bit i = s[k - 1 - i] before output k
    out = np.empty(nbits, dtype=np.uint8)
    for k in range(nbits):
        bit = ((state >> (n - 1)) ^ (state >> (m - 1))) & 1    # s[k - n] XOR s[k - m]
        out[k] = bit
        state = ((state << 1) | bit) & ((1 << n) - 1)
    return out


def prbs7(nbits, seed=0x7F):
    """The first nbits of PRBS7, x^7 + x^6 + 1: s[n] = s[n-7] XOR s[n-6], period 127 (module docstring).

    seed: the 7 bits sent before the first output, bit i = s[-1-i]; zero raises ValueError.
    Returns a uint8 array of 0/1 in the order sent.
    """
    return _lfsr(nbits, seed, 7, 6)


def prbs15(nbits, seed=0x7FFF):
    """The first nbits of PRBS15, x^15 + x^14 + 1: s[n] = s[n-15] XOR s[n-14], period 32767 (module docstring).

    seed: the 15 bits sent before the first output, bit i = s[-1-i]; zero raises ValueError.
    """
    return _lfsr(nbits, seed, 15, 14)


# ---- alignment and error count ----------------------------------------------------------------------

def _bits(x, name):
    a = np.asarray(x)
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D bit sequence, got shape {a.shape}")
    if a.size and not np.all((a == 0) | (a == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return a.astype(np.int8)


def align_and_count(rx_bits, tx_bits, window=381, max_lag=None):
    """Align the received bits to the sent bits and count bit errors over a window.

    rx_bits: the received sequence in time order; tx_bits: the sent sequence in time order. At lag L,
    rx_bits[i] is compared with tx_bits[i + L] for every i with both bits present (L may be negative, e.g.
    when rx starts with bits from before the link ran).

    Alignment: every lag with at least one compared pair (|L| <= max_lag when max_lag is given) is tried; the
    lag with the most equal bits wins. Two or more lags with the same highest count of equal bits cannot be
    told apart (e.g. a few received bits that occur at several places of the pattern) -> ValueError. With a
    periodic tx (PRBS7 over more than 127 bits) lags one period apart compare the same bits; the one with more
    compared pairs wins, so send the deck once and receive most of it, or bound the search with max_lag.

    Count: over `window` rx bits starting at the first rx bit that has a tx partner (i0 = max(0, -L)):
        compared = pairs present in rx[i0 : i0 + window] and tx[i0 + L : i0 + L + window]
        missing  = window - compared     (rx or tx ran out before the window ended)
        wrong    = compared pairs that differ
        errors   = wrong + missing
    A missing bit is never a pass: it counts as an error. A slip (a bit inserted into or deleted from rx)
    keeps the lag of the longer aligned part; the bits on the other side of the slip are compared one place
    off and mismatch about half the time (exactly 64 in 127 for PRBS7, which differs from its own shift by
    one in 64 of 127 places), and those count as errors.

    Returns dict(lag, errors, compared, missing, wrong, matches) where matches is the winning count of equal
    bits over the whole overlap. Raises ValueError on an empty input, a non-0/1 bit, window < 1, or a tie.
    """
    rx = _bits(rx_bits, "rx_bits")
    tx = _bits(tx_bits, "tx_bits")
    window = int(window)
    if window < 1:
        raise ValueError(f"window must be >= 1, got {window}")
    if rx.size == 0 or tx.size == 0:
        raise ValueError("rx_bits and tx_bits must not be empty")
    lo, hi = -(rx.size - 1), tx.size - 1
    if max_lag is not None:
        max_lag = int(max_lag)
        if max_lag < 0:
            raise ValueError(f"max_lag must be >= 0, got {max_lag}")
        lo, hi = max(lo, -max_lag), min(hi, max_lag)
    best, best_lags = -1, []
    for lag in range(lo, hi + 1):
        i0 = max(0, -lag)
        i1 = min(rx.size, tx.size - lag)
        eq = int(np.count_nonzero(rx[i0:i1] == tx[i0 + lag:i1 + lag]))
        if eq > best:
            best, best_lags = eq, [lag]
        elif eq == best:
            best_lags.append(lag)
    if len(best_lags) != 1:
        shown = ", ".join(str(x) for x in best_lags[:8])
        raise ValueError(f"ambiguous alignment: lags {shown}{' ...' if len(best_lags) > 8 else ''} "
                         f"each match {best} bits")
    lag = best_lags[0]
    i0 = max(0, -lag)
    i1 = min(rx.size, tx.size - lag, i0 + window)
    compared = max(0, i1 - i0)
    wrong = int(np.count_nonzero(rx[i0:i1] != tx[i0 + lag:i1 + lag]))
    missing = window - compared
    return dict(lag=lag, errors=wrong + missing, compared=compared, missing=missing, wrong=wrong,
                matches=best)


def words_to_bits(words, order="q0_first"):
    """The bit stream (time order) from deserialiser words.

    words: an (n, 8) array-like of 0/1, one row a word [q0, q1, ..., q7] as sample_bus returns it.
    order='q0_first': q0 is the oldest bit of each word (the des convention), so the stream is
    q0..q7 of word 0, then q0..q7 of word 1, ...; order='q7_first': q7 is the oldest, each row is reversed.
    Raises ValueError on another shape, a non-0/1 entry or an unknown order.
    """
    w = np.asarray(words)
    if w.ndim != 2 or w.shape[1] != 8:
        raise ValueError(f"words must have shape (n, 8), got {w.shape}")
    if w.size and not np.all((w == 0) | (w == 1)):
        raise ValueError("words must hold only 0 and 1")
    if order == "q0_first":
        pass
    elif order == "q7_first":
        w = w[:, ::-1]
    else:
        raise ValueError(f"order must be 'q0_first' or 'q7_first', got {order!r}")
    return w.astype(np.uint8).reshape(-1)
