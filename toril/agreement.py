# ======================================================================================================
# agreement.py: decision times and model-against-transistor figures
# ======================================================================================================
"""Decision times of the three comparators and the lane's agreement figures."""
import numpy as np

from toril import measure

# ---- deciding comparators ---------------------------------------------------------------------------

PAIRS = ((0, 1), (1, 2), (2, 0))          # cab, cbc, cca
NAMES = ("cab", "cbc", "cca")


def _comparator(a, b):
    """Index of the comparator of wires a and b, and its level (True = high) when a is the high one."""
    for k, pair in enumerate(PAIRS):
        if pair == (a, b):
            return k, True
        if pair == (b, a):
            return k, False
    raise ValueError(f"no comparator for wires {a}, {b}")


def deciding(old, new):
    """The two deciding comparators of a transition old -> new (states 0/1/2): [(index, level after), ...]."""
    if old not in (0, 1, 2) or new not in (0, 1, 2) or old == new:
        raise ValueError(f"a transition needs two different states of 0, 1, 2, got {old} -> {new}")
    third = 3 - old - new
    full, full_level = _comparator(old, new)
    half, half_level = _comparator(new, third)
    return [(full, not full_level), (half, half_level)]


def decision_times(t, outs, sym_times, sym_states, level, lead, window):
    """Decision time of every transition k = 1.. of the symbol sequence, at the comparator outputs.

    outs: the three comparator outputs (cab, cbc, cca) on the time vector t. For transition k (sym_states[k-1]
    -> sym_states[k], sent at sym_times[k]) the window is (sym_times[k] + lead, sym_times[k] + lead + window];
    each deciding comparator's first crossing of level into its new level there is its time; one that does not
    cross there must already be at its new level at the window's start (else ValueError: a missed decision).
    Transitions whose window runs past the waveform are left out. Returns (indices k, decision times), the later
    of the two times, NaN where neither deciding comparator crossed.
    """
    if len(outs) != 3:
        raise ValueError(f"three comparator outputs needed, got {len(outs)}")
    if not window > 0 or not lead >= 0:
        raise ValueError(f"lead must be >= 0 and window > 0, got {lead}, {window}")
    t = np.asarray(t, dtype=float)
    crossings = []
    for out, name in zip(outs, NAMES):
        measure._wave(t, out, name)
        crossings.append((measure.crossings(t, out, level, "rise"), measure.crossings(t, out, level, "fall")))
    st = np.asarray(sym_times, dtype=float)
    ss = np.asarray(sym_states)
    if st.ndim != 1 or ss.shape != st.shape or st.size < 2:
        raise ValueError("sym_times and sym_states must be 1-D of one length, at least two symbols")
    keep, times = [], []
    for k in range(1, st.size):
        start, stop = st[k] + lead, st[k] + lead + window
        if start < t[0] or stop > t[-1]:
            continue
        latest = -np.inf
        for index, high in deciding(int(ss[k - 1]), int(ss[k])):
            edges = crossings[index][0 if high else 1]
            inside = edges[(edges > start) & (edges <= stop)]
            if inside.size:
                latest = max(latest, float(inside[0]))
            elif (np.interp(start, t, outs[index]) > level) != high:
                raise ValueError(f"transition {k} at {start:.6g} s: {NAMES[index]} did not reach its new level "
                                 f"within {window:.4g} s")
        keep.append(k)
        times.append(latest if np.isfinite(latest) else np.nan)
    if not keep:
        raise ValueError("no transition has its window inside the waveform")
    return np.array(keep), np.array(times)


# ---- agreement figures ------------------------------------------------------------------------------

def eye_error_pct(model, transistors):
    """|model - transistors| / transistors in %, the transistor eye height positive."""
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise ValueError("eye heights must be finite")
    if not transistors > 0:
        raise ValueError(f"the transistor eye height must be positive, got {transistors}")
    return abs(model - transistors) / transistors * 100.0


def rms_error(model, transistors):
    """rms of model - transistors over the pairs where both are numbers; (rms, mean, pairs)."""
    a = np.asarray(model, dtype=float)
    b = np.asarray(transistors, dtype=float)
    if a.shape != b.shape or a.ndim != 1:
        raise ValueError(f"model and transistor times must be 1-D of one length, got {a.shape}, {b.shape}")
    both = np.isfinite(a) & np.isfinite(b)
    if not np.any(both):
        raise ValueError("no transition has both a model and a transistor decision time")
    d = a[both] - b[both]
    return float(np.sqrt(np.mean(d * d))), float(np.mean(d)), int(both.sum())
