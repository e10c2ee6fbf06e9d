# ======================================================================================================
# measure.py: waveform measurements of the lane bench
# ======================================================================================================
"""Waveform measurements of the lane bench: crossings, pulse widths, sampling, TX symbols, eye height,
energy per bit and the sampling edge's delay after rdat settles.

A sample is high when v > level. Crossing times are interpolated linearly between samples, and a
waveform that only touches the level does not cross it. Functions raise ValueError where an input
allows no decision, and never return a default.
"""
import numpy as np

DIRECTIONS = ("rise", "fall", "both")


# ---- crossings and pulses ---------------------------------------------------------------------------

def _wave(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"t and {name} must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"t and {name} must be finite")
    if not np.all(np.diff(t) > 0):
        raise ValueError("t must be strictly increasing")
    return t, v


def _cross(t, v, level):
    """All crossings of level: (times, rising flags), in time order."""
    t, v = _wave(t, v)
    high = v > level
    k = np.nonzero(high[1:] != high[:-1])[0]
    times = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return times, high[k + 1]


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, by linear interpolation (module docstring for the convention).

    direction: 'rise' (low to high), 'fall' (high to low) or 'both' (in time order).
    Returns a float array, empty when v does not cross in that direction.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")
    times, rising = _cross(t, v, level)
    if direction == "rise":
        return times[rising]
    if direction == "fall":
        return times[~rising]
    return times


def pulse_widths(t, v, level):
    """Widths of every complete high pulse: from a rising crossing of level to the next falling crossing.

    A pulse already high at t[0] or still high at t[-1] is not complete and is left out.
    Raises ValueError when the waveform holds no complete pulse.
    """
    times, rising = _cross(t, v, level)           # crossings alternate rise, fall, rise, ...
    if times.size and not rising[0]:               # a fall first: the pulse that was high at t[0]
        times = times[1:]
    n = times.size // 2
    if n == 0:
        raise ValueError(f"no complete high pulse through level {level}")
    return times[1:2 * n:2] - times[0:2 * n:2]


# ---- sampling and symbols ---------------------------------------------------------------------------

def sample(t, v, times):
    """Values of v at the given times, by linear interpolation.

    A time outside [t[0], t[-1]] raises ValueError (no extrapolation).
    """
    t, v = _wave(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times {times.min():.6g}..{times.max():.6g} s outside the waveform "
                         f"{t[0]:.6g}..{t[-1]:.6g} s")
    return np.interp(times, t, v)


def sample_bus(t, vs, times, level, margin=0.0):
    """Logic values of a bus at the given times: an (len(times), len(vs)) array of 0/1, column j from vs[j].

    A value is 1 when v > level + margin and 0 when v < level - margin; a value within margin of the level
    (with margin 0: exactly on it) is undecided and raises ValueError, as does a time outside the waveform.
    """
    if margin < 0:
        raise ValueError(f"margin must be >= 0, got {margin}")
    if len(vs) == 0:
        raise ValueError("vs must hold at least one wire")
    vals = np.column_stack([sample(t, v, times) for v in vs])
    undecided = np.abs(vals - level) <= margin
    if np.any(undecided):
        r, c = np.argwhere(undecided)[0]
        raise ValueError(f"wire {c} at t = {np.asarray(times, dtype=float).reshape(-1)[r]:.6g} s is "
                         f"{vals[r, c]:.6g} V, within {margin} V of level {level}")
    return (vals > level).astype(np.uint8)


def symbol_states(t, sa, sb, sc, level, tol=10e-12):
    """The TX one-hot state sequence from the three encoder outputs (or driver inputs) sa, sb, sc.

    Each rising crossing of level by a wire marks a new symbol: its time and its state, 0/1/2 for A/B/C.
    Returns (times, states), the times in order. The interval before the first rising crossing (start-up)
    is not judged, nor given as a symbol.
    Raises ValueError when no wire rises; when, after the first rising crossing, the number of wires above
    level differs from one (none or two or three high) for longer than tol at a stretch; or when two
    successive symbols have the same state (a wire rose again with no other wire rising between: no rotation).
    """
    if tol < 0:
        raise ValueError(f"tol must be >= 0, got {tol}")
    wires = [_wave(t, w, name)[1] for w, name in ((sa, "sa"), (sb, "sb"), (sc, "sc"))]
    t = np.asarray(t, dtype=float)
    ev_t, ev_up, ev_w = [], [], []                  # every crossing of every wire: time, rising, wire
    for w, v in enumerate(wires):
        times, rising = _cross(t, v, level)
        ev_t.append(times)
        ev_up.append(rising)
        ev_w.append(np.full(times.size, w))
    ev_t, ev_up, ev_w = np.concatenate(ev_t), np.concatenate(ev_up), np.concatenate(ev_w)
    order = np.argsort(ev_t, kind="stable")
    ev_t, ev_w, ev_up = ev_t[order], ev_w[order], ev_up[order]
    rises = np.nonzero(ev_up)[0]
    if rises.size == 0:
        raise ValueError(f"no wire rises through level {level}: no symbol")
    high = [bool(v[0] > level) for v in wires]
    bad_since = None                               # start of the current stretch with other than one high
    for j in range(ev_t.size):
        high[ev_w[j]] = bool(ev_up[j])
        if j < rises[0]:
            continue                               # start-up, before the first symbol: not judged
        if sum(high) != 1:
            if bad_since is None:
                bad_since = ev_t[j]
        elif bad_since is not None:
            _stretch(bad_since, ev_t[j], tol)
            bad_since = None
    if bad_since is not None:
        _stretch(bad_since, t[-1], tol)
    times, states = ev_t[rises], ev_w[rises].astype(np.int8)
    same = np.nonzero(states[1:] == states[:-1])[0]
    if same.size:
        raise ValueError(f"state {'ABC'[states[same[0]]]} repeats at t = {times[same[0] + 1]:.6g} s: "
                         f"no rotation")
    return times, states


def _stretch(t0, t1, tol):
    if t1 - t0 > tol:
        raise ValueError(f"not one wire high for {t1 - t0:.4g} s from t = {t0:.6g} s (tolerance {tol:.4g} s)")


# ---- eye height -------------------------------------------------------------------------------------

def eye_height(t, va, vb, vc, sym_times, sym_states, ui, latency_span=None, step=0.5e-12):
    """Eye height at the comparator inputs (architecture.md, "Receive decoding and timing").

    For symbol k (state s_k in 0/1/2 = A/B/C, sent at sym_times[k] at the TX) the three wires are sampled at
    sym_times[k] + phi; its figure is min over the two low wires Y of (V_{s_k} - V_Y). The eye height at phase
    phi is the smallest figure over the symbols; phi is one sampling phase for the whole run, scanned from
    latency_span[0] to latency_span[1] (default (0, 3*ui)) in steps of step, and the phase with the largest
    eye height is chosen (the earliest of equal ones). A closed eye gives a negative figure.

    Symbols are used only when their sample time lies inside the waveform at every phase of the scan, so every
    phase is judged on the same symbols; the others are skipped and counted.
    Returns dict(eye=volts, phase=seconds, used=symbols used, skipped=symbols skipped, worst=index k of the
    symbol that sets the figure at that phase).
    Raises ValueError on bad arguments, a state outside 0/1/2, or no symbol inside the waveform.
    """
    t, va = _wave(t, va, "va")
    vb = _wave(t, vb, "vb")[1]
    vc = _wave(t, vc, "vc")[1]
    if not ui > 0:
        raise ValueError(f"ui must be > 0, got {ui}")
    if latency_span is None:
        latency_span = (0.0, 3 * ui)
    lo, hi = (float(x) for x in latency_span)
    if not hi >= lo:
        raise ValueError(f"latency_span must be (low, high) with high >= low, got {latency_span}")
    if not step > 0:
        raise ValueError(f"step must be > 0, got {step}")
    st = np.asarray(sym_times, dtype=float)
    ss = np.asarray(sym_states)
    if st.ndim != 1 or ss.shape != st.shape:
        raise ValueError(f"sym_times and sym_states must be 1-D of one length, got {st.shape}, {ss.shape}")
    if ss.size and not np.all(np.isin(ss, (0, 1, 2))):
        raise ValueError("sym_states must hold only 0, 1, 2 (A, B, C)")
    use = (st + lo >= t[0]) & (st + hi <= t[-1])
    if not np.any(use):
        raise ValueError("no symbol has its sample time inside the waveform over the whole latency span")
    idx = np.nonzero(use)[0]
    st, ss = st[idx], ss[idx].astype(int)
    wires = np.stack([va, vb, vc])
    low1, low2 = (ss + 1) % 3, (ss + 2) % 3
    phases = lo + step * np.arange(int(np.floor((hi - lo) / step + 1e-9)) + 1)
    cols = np.arange(ss.size)
    best = None
    for phi in phases:
        v = np.stack([np.interp(st + phi, t, w) for w in wires])      # (3, symbols)
        vh = v[ss, cols]
        fig = np.minimum(vh - v[low1, cols], vh - v[low2, cols])
        k = int(np.argmin(fig))
        if best is None or fig[k] > best[0]:
            best = (float(fig[k]), float(phi), int(idx[k]))
    return dict(eye=best[0], phase=best[1], used=int(idx.size), skipped=int(use.size - idx.size),
                worst=best[2])


# ---- power and settling -----------------------------------------------------------------------------

def supply_power(v, i):
    """Power drawn from a supply source, p = -v * i, in watts.

    ngspice's current through a voltage source, i(vdd), is positive from its + node through the source to its
    - node; a supply that delivers power drives current out of its + node into the circuit, so i(vdd) < 0 and
    p = -v * i > 0 for power drawn from the supply.
    """
    return -np.asarray(v, dtype=float) * np.asarray(i, dtype=float)


def energy_per_bit(t, p, t_start, t_stop, nbits):
    """Energy per bit, J/bit: the trapezoid integral of p(t) (watts, positive = drawn from the supply) from
    t_start to t_stop, divided by nbits.

    The ends need not be samples: p there is interpolated linearly, so a waveform linear between samples is
    integrated exactly. Raises ValueError when t_start/t_stop lie outside the waveform, t_stop <= t_start, or
    nbits is not a positive whole number.
    """
    t, p = _wave(t, p, "p")
    if int(nbits) != nbits or nbits < 1:
        raise ValueError(f"nbits must be a positive whole number, got {nbits}")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError(f"need t[0] <= t_start < t_stop <= t[-1], got {t_start:.6g}, {t_stop:.6g} "
                         f"on {t[0]:.6g}..{t[-1]:.6g}")
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    pp = np.concatenate(([np.interp(t_start, t, p)], p[inside], [np.interp(t_stop, t, p)]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt))) / nbits


def settle_delay(t, ref, ref_level, sig, sig_level, max_lookback, ref_direction="rise", sig_direction="both"):
    """Delay of each reference edge after the signal last crossed its level, e.g. the sampling edge after
    rdat settles (design review O1).

    For each crossing of ref through ref_level in ref_direction (the sampling edges) at time te, the delay is
    te - ts, where ts is the latest crossing of sig through sig_level (sig_direction, default both) with
    ts <= te and te - ts <= max_lookback. The level crossing stands for "settled"; choose sig_level
    accordingly (e.g. vdd/2). A reference edge with no signal crossing within the look-back (the data did not
    change in that bit) gives no delay and is counted as skipped.
    Returns dict(delays=array, min, max, edges=times of the edges with a delay, skipped=count).
    Raises ValueError when max_lookback <= 0 or no reference edge has a delay.
    """
    if not max_lookback > 0:
        raise ValueError(f"max_lookback must be > 0, got {max_lookback}")
    edges = crossings(t, ref, ref_level, ref_direction)
    sc = crossings(t, sig, sig_level, sig_direction)
    j = np.searchsorted(sc, edges, side="right") - 1          # latest sig crossing at or before each edge
    ok = j >= 0
    delays = np.full(edges.size, np.inf)
    delays[ok] = edges[ok] - sc[j[ok]]
    keep = delays <= max_lookback
    if not np.any(keep):
        raise ValueError(f"none of {edges.size} reference edges has a signal crossing within "
                         f"{max_lookback:.4g} s before it")
    d = delays[keep]
    return dict(delays=d, min=float(d.min()), max=float(d.max()), edges=edges[keep],
                skipped=int(edges.size - d.size))
