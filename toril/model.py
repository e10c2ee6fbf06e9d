# ======================================================================================================
# model.py: statistical model on the blocks' measured responses
# ======================================================================================================
"""TORIL's statistical model, built on the transistor blocks' responses at one corner (SI units).

Every figure here is the model's, never a measured rate.
"""
import math

import numpy as np
import scipy.signal
import scipy.special

from toril import channel, measure, offset

UI = 78.125e-12             # 12.8 Gb/s
Q_BER = 7.03                # Q at 1e-12
RJ = 1e-12                  # random jitter on each crossing, rms
DT = 0.5e-12                # time grid of the responses
F_NET = 200e9               # network solved up to here, zero above (|H| about 1 % of DC there)
F_GRID = 1.0 / (2 * DT)     # 1 THz: the FFT's top frequency for a 0.5 ps grid
SETTLE_TOL = 0.005          # ISI span: the step response within 0.5 % of its final value
ISI_SPAN_MIN = 6            # UI
ISI_SPAN_MAX = 10           # UI (de Bruijn of order 11: 2048 bits a wire assignment)
WIRE_SKEW = 8e-12           # race term: the new high wire this much late (the architecture's skew budget)
RACE_LIMIT_R = 8e-3         # race term again at the residual offset's limit (offset.residual_offset_mv)
CAL_CLOCK = 800e6           # offset_cal's local clock
OFFSET_BENCH_SAMPLES = 100  # bench/offset.py's seeds 1..100: the model's worst over those is printed as well
COMPARATORS = ("cab", "cbc", "cca")

REQUIRED = {
    "": ("corner", "vdd", "rfac", "cfac", "wscale", "drv", "tx", "term", "cmp", "rx"),
    "drv": ("i_high", "i_low", "c_out", "t", "rise", "fall", "delay"),
    "tx": ("duty_error", "symbol_jitter_pp"),
    "term": ("r", "rt", "ct"),
    "cmp": ("c_in", "trip", "transfer", "sensitivity", "cases", "trip_at", "sens_at", "switched", "on"),
    "rx": ("rck_delay", "rck_delay_min", "rck_delay_max", "rck_width", "rck_width_min", "rck_width_max",
           "rdat_settle", "sample_after_rck_min", "sample_after_rck_max", "div_low_need", "des_setup",
           "des_hold", "win_need"),
}
CASE_KEYS = ("kind", "out", "p0", "p1", "n0", "n1", "t_ramp", "v_trip", "slope", "delay")
WALK_CASE_KEYS = ("kind", "out", "v_trip", "slope", "delay")      # source "walk": edges in the receiver


# ---- blocks -----------------------------------------------------------------------------------------

def _finite(x, name):
    a = np.asarray(x, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"blocks {name}: missing, empty or not finite")
    return a


def check(blocks):
    """Raise KeyError on a missing key, ValueError on a NaN or a shape that does not fit; returns blocks."""
    for group, keys in REQUIRED.items():
        where = blocks if not group else blocks[group]
        for key in keys:
            if key not in where:
                raise KeyError(f"blocks{'.' + group if group else ''} lacks {key}")
            if key in ("corner", "drv", "tx", "term", "cmp", "rx", "cases", "trip_at", "sens_at", "switched"):
                continue
            _finite(where[key], f"{group}.{key}")
    drv = blocks["drv"]
    n = len(drv["t"])
    if not (len(drv["rise"]) == len(drv["fall"]) == n >= 2) or not np.all(np.diff(drv["t"]) > 0):
        raise ValueError("blocks drv: t, rise, fall must be one length, t increasing")
    if len(blocks["cmp"]["transfer"]) != 2 * offset.MAX_CODE + 1:
        raise ValueError("blocks cmp transfer: one value a code, -63..+63")
    if not blocks["drv"]["i_high"] > blocks["drv"]["i_low"]:
        raise ValueError("blocks drv: i_high must exceed i_low")
    for case in blocks["cmp"]["cases"]:
        for key in (WALK_CASE_KEYS if case.get("source") == "walk" else CASE_KEYS):
            if key not in case:
                raise KeyError(f"blocks cmp case lacks {key}")
        if case["delay"] is not None:
            _finite([case["slope"], case["delay"], case["v_trip"]], "cmp case")
    return blocks


def rs_level(blocks):
    """DC level of the star rs: the blocks' figure (levels.rs or term.v_rs), else the crossing-level
    rule rs = 0.32 vdd + 5 mV of TORIL lane architecture (bench/offset.py)."""
    v = blocks.get("levels", {}).get("rs", blocks["term"].get("v_rs"))
    return float(v) if v is not None else 0.32 * blocks["vdd"] + 5e-3


# ---- network ----------------------------------------------------------------------------------------

def frequencies():
    return np.arange(0.0, F_NET + channel.DF / 2, channel.DF)


def termination(blocks, f):
    """3x3 admittance of the star at the RX pads, rs eliminated: (1/r) I - (1/r^2) 11' / (3/r + y_cm),
    y_cm = 1 / (rt + 1/(jw ct))."""
    r, rt, ct = (blocks["term"][k] for k in ("r", "rt", "ct"))
    jw = 2j * np.pi * np.asarray(f, float)
    y_cm = jw * ct / (1 + jw * ct * rt)
    ones = np.ones((3, 3))
    return np.eye(3)[None] / r - (1 / r ** 2) / (3 / r + y_cm)[:, None, None] * ones[None]


def admittance(blocks, f):
    """6x6 nodal admittance of channel + pads + driver c_out + termination + comparator inputs."""
    f = np.asarray(f, float)
    jw = 2j * np.pi * f
    y = channel.network(f, pads=True).y.copy()
    pad = (blocks["cfac"] - 1) * channel.C_PAD          # the pads scale with cfac, as in model/channel.sp
    y += (jw * pad)[:, None, None] * np.eye(6)[None]
    y[:, :3, :3] += (jw * blocks["drv"]["c_out"])[:, None, None] * np.eye(3)[None]
    y[:, 3:, 3:] += termination(blocks, f) + (jw * 2 * blocks["cmp"]["c_in"])[:, None, None] * np.eye(3)[None]
    return y


def projector():
    return np.eye(3) - np.ones((3, 3)) / 3


def transimpedance(blocks, f=None):
    """H(f) = Z_rx,tx(f) P (nf x 3 x 3): RX pad voltages per TX pad current, differential part. At f = 0 the
    direct DC solution: a current-source TX sees no line resistance, so v_rx - rs = r P i."""
    f = frequencies() if f is None else np.asarray(f, float)
    h = np.empty((len(f), 3, 3), complex)
    ac = f > 0
    z = np.linalg.inv(admittance(blocks, f[ac]))
    h[ac] = z[:, 3:, :3] @ projector()
    h[~ac] = dc_solution(blocks)
    return f, h


def dc_solution(blocks):
    return blocks["term"]["r"] * projector()


def impulse_step(f, hf, df=channel.DF, t_keep=4e-9):
    """(t, h, s) on the DT grid from a spectrum hf (nf x ...) on f = 0, df, 2 df, ... (zero from its top to
    F_GRID): impulse h by inverse FFT (period 1/df), step s = running integral of h; kept to t_keep."""
    if not np.allclose(f, df * np.arange(len(f))):
        raise ValueError("the spectrum must be on f = 0, df, 2 df, ...")
    n_half = int(round(F_GRID / df))
    m = 2 * n_half
    spec = np.zeros((n_half + 1,) + hf.shape[1:], complex)
    spec[:len(f)] = hf
    h = np.fft.irfft(spec, m, axis=0) * m * df
    t = np.arange(m) * DT
    keep = t < t_keep
    h = h[keep]
    return t[keep], h, (np.cumsum(h, axis=0) - h / 2) * DT          # trapezoids


_RESPONSES = {}


def responses(blocks):
    """(t, h, s): impulse (ohm/s) and step (ohm) responses on the DT grid, 3x3 each (rx, tx), from H(f) by
    inverse FFT (H zero from F_NET to F_GRID). The step's end is checked against the DC solution. Kept for
    the blocks' network values (one run solves the network once)."""
    key = (blocks["cfac"], blocks["drv"]["c_out"], blocks["cmp"]["c_in"],
           *(blocks["term"][k] for k in ("r", "rt", "ct")))
    if key not in _RESPONSES:
        _RESPONSES.clear()
        _RESPONSES[key] = _responses(blocks)
    return _RESPONSES[key]


def _responses(blocks):
    f, hf = transimpedance(blocks)
    t, h, s = impulse_step(f, hf)
    final, dc = s[-1], dc_solution(blocks)
    if np.max(np.abs(final - dc)) > 0.01 * np.max(np.abs(dc)):
        raise ValueError(f"step response ends at {final.ravel()} ohm, the DC solution is {dc.ravel()} ohm")
    return t, h, s


def isi_span(t, s):
    """(settling time, span in UI): last time any step response is off its final value by SETTLE_TOL of the
    largest final value; span = that time in UI, rounded up, at least ISI_SPAN_MIN."""
    final = s[-1]
    off = np.max(np.abs(s - final[None]), axis=(1, 2)) > SETTLE_TOL * np.max(np.abs(final))
    t_settle = float(t[np.nonzero(off)[0][-1] + 1]) if np.any(off) else 0.0
    span = max(ISI_SPAN_MIN, int(math.ceil(t_settle / UI)))
    if span > ISI_SPAN_MAX:
        raise ValueError(f"the network settles in {t_settle * 1e12:.0f} ps, beyond {ISI_SPAN_MAX} UI")
    return t_settle, span


# ---- waves ------------------------------------------------------------------------------------------

def _one_edge(x):
    """A rising record cut to its own edge: before the lowest point ahead of its last upward 50 % crossing
    (where a slow corner's record still holds the previous symbol's edge) it is held at that point, then
    scaled 0 -> 1 between that point and its end."""
    below = np.nonzero(x < 0.5)[0]
    if below.size == 0 or below[-1] == len(x) - 1:
        raise ValueError("blocks drv: a shape does not cross 50 % to its end")
    i0 = int(np.argmin(x[:below[-1] + 1]))
    x = np.where(np.arange(len(x)) < i0, x[i0], x)
    if not x[-1] - x[i0] > 0.5:
        raise ValueError("blocks drv: rise must go 0 -> 1 and fall 1 -> 0")
    return (x - x[i0]) / (x[-1] - x[i0])


def shapes(drv):
    """The driver's rise (0 -> 1) and fall (1 -> 0) on their time axis, each cut to its own edge."""
    st, rise, fall = (np.asarray(drv[k], float) for k in ("t", "rise", "fall"))
    return st, _one_edge(rise), 1.0 - _one_edge(1.0 - fall)


def highness(blocks, states, symbol_times, grid, initial=None, rise_lag=0.0):
    """g (3 x len(grid)): each wire's share of the high current, 0..1, from the driver's measured shapes; state
    k takes effect at symbol_times[k] (shape time 0 = the encoder output crossing), from `initial` (default
    states[0], held before). rise_lag delays every rising edge (the race term's skew)."""
    st, rise, fall = shapes(blocks["drv"])
    states = np.asarray(states, int)
    prev = int(states[0] if initial is None else initial)
    g = np.zeros((3, len(grid)))
    g[prev] = 1.0
    for k, (q, tk) in enumerate(zip(states, symbol_times)):
        if q == prev:
            if k == 0:
                continue
            raise ValueError(f"symbol {k}: state {q} repeats (every symbol is a transition)")
        lo = np.searchsorted(grid, tk + st[0])
        g[q, lo:] += np.interp(grid[lo:] - tk - rise_lag, st, rise, left=0.0, right=1.0)
        g[prev, lo:] += np.interp(grid[lo:] - tk, st, fall, left=1.0, right=0.0) - 1.0
        prev = q
    return g


def superpose(blocks, states, symbol_times, t, resp, initial=None, rise_lag=0.0):
    """The three RX pad voltages (V, 3 x len(t)) that a driver's state sequence makes through the response resp
    (t, h, s; rx x tx): the driver's high current share (highness) through h, the held first state through the
    step's end."""
    t = np.asarray(t, float)
    tr, h, s = resp
    start = min(t[0], float(np.min(symbol_times)) + blocks["drv"]["t"][0]) - tr[-1]
    grid = start + DT * np.arange(int(np.ceil((t[-1] - start) / DT)) + 2)
    g = highness(blocks, states, symbol_times, grid, initial, rise_lag)
    prev = int(states[0] if initial is None else initial)
    g0 = np.zeros(3)
    g0[prev] = 1.0
    di = blocks["drv"]["i_high"] - blocks["drv"]["i_low"]
    v = np.empty((3, len(t)))
    for r in range(3):
        acc = np.full(len(grid), s[-1][r] @ g0)
        for x in range(3):
            acc += scipy.signal.fftconvolve(g[x] - g0[x], h[:, r, x])[:len(grid)] * DT
        v[r] = np.interp(t, grid, di * acc)
    return v


def waves(blocks, states, symbol_times, t, initial=None, rise_lag=0.0, resp=None):
    """ra, rb, rc (V) at times t for a state sequence (module docstring), rs's DC level added."""
    resp = responses(blocks) if resp is None else resp
    v = rs_level(blocks) + superpose(blocks, states, symbol_times, t, resp, initial, rise_lag)
    return tuple(v)


# ---- comparators and decisions ----------------------------------------------------------------------

def comparator(a, b):
    """Index j of the comparator of wires a and b (j compares wire j with wire j + 1)."""
    if (a + 1) % 3 == b:
        return a
    if (b + 1) % 3 == a:
        return b
    raise ValueError(f"wires {a} and {b} are not a pair")


def roles(p, q):
    """(full, half, away) comparators of the transition p -> q, each as (index, output direction +1/-1 or,
    for away, the side it would switch to: +1 where it ends rising through a negative trip)."""
    o = 3 - p - q
    full = comparator(p, q)
    half = comparator(q, o)
    away = comparator(o, p)
    return ((full, 1 if full == q else -1), (half, 1 if half == q else -1), (away, 1 if away == o else -1))


def cmp_delay(blocks, kind, out, slope, overdrive=None):
    """Comparator delay (s) from blocks cmp cases of that kind and output direction ('rise'/'fall'). Where the
    blocks hold cases of the comparators in the receiver (source "walk"), the straight line of delay against
    log(slope) fitted to them, held at the ends of their slopes; else the ramp cases, interpolated linearly in
    log(slope) (ends held); away cases first by overdrive (log), then by slope. None where no case of that kind
    switched."""
    cases = [c for c in blocks["cmp"]["cases"] if c["kind"] == kind and c["out"] == out and c["delay"] is not None]
    walk = [c for c in cases if c.get("source") == "walk"]
    if walk and kind != "away":
        return walk_fit(walk, slope)
    cases = [c for c in cases if c.get("source") != "walk"]
    if not cases:
        return None

    def by_slope(group):
        group = sorted(group, key=lambda c: abs(c["slope"]))
        x = np.log([abs(c["slope"]) for c in group])
        return float(np.interp(math.log(abs(slope)), x, [c["delay"] for c in group]))
    if kind != "away" or overdrive is None:
        return by_slope(cases)
    od = {}
    for c in cases:
        od.setdefault(round(abs(c["p1"] - c["n1"] - c["v_trip"]), 6), []).append(c)
    keys = sorted(od)
    values = [by_slope(od[k]) for k in keys]
    return float(np.interp(math.log(max(abs(overdrive), 1e-6)), np.log(keys), values))


def walk_fit(cases, slope):
    """Least-squares line of delay against log|slope| over the cases, at log|slope| held within theirs; the
    mean where their slopes do not spread."""
    x = np.log([abs(c["slope"]) for c in cases])
    d = np.array([c["delay"] for c in cases], float)
    if len(cases) < 3 or np.ptp(x) < 1e-6:
        return float(np.mean(d))
    b, a = np.polyfit(x, d, 1)
    return float(a + b * np.clip(math.log(abs(slope)), x.min(), x.max()))


def _crossings(t, d, level, start, stop):
    """(time, direction +1/-1, slope) of every crossing of level by d within [start, stop)."""
    i0, i1 = np.searchsorted(t, start), np.searchsorted(t, stop)
    tt, dd = t[max(i0 - 1, 0):i1 + 1], d[max(i0 - 1, 0):i1 + 1]
    hi = dd > level
    k = np.nonzero(hi[1:] != hi[:-1])[0]
    tc = tt[k] + (level - dd[k]) / (dd[k + 1] - dd[k]) * (tt[k + 1] - tt[k])
    slope = (dd[k + 1] - dd[k]) / (tt[k + 1] - tt[k])
    inside = (tc >= start) & (tc < stop)
    return tc[inside], np.where(hi[k + 1], 1, -1)[inside], slope[inside]


def latency(blocks, resp=None, level=0.5):
    """Symbol time to the point where the differential step at the RX reaches `level` of its final value
    (driver shape + network)."""
    tr, h, s = responses(blocks) if resp is None else resp
    st, rise, _ = shapes(blocks["drv"])
    step = s[:, 0, 0] - s[:, 1, 0]                    # d_ab for a current into A
    grid = np.arange(st[0], st[-1] + tr[-1], DT)
    wave = np.convolve(np.diff(np.interp(grid, st, rise, left=0.0, right=1.0), prepend=0.0),
                       step / step[-1])[:len(grid)]
    return float(grid[np.nonzero(wave >= level)[0][0]])


class EyeClosed(ValueError):
    """A deciding comparator's input never reaches its new side within the transition's window."""


def decisions(blocks, ra, rb, rc, t, states, symbol_times, trips, initial=None, lat=None, skip=False,
              onset=None, spread=None, late=0):
    """Per transition k (from states[k-1], or `initial`, to states[k]): the deciding comparators' output times
    (s): full, half (-inf where the half comparator already sat on its final side), the decision (the later),
    which comparator decided, and the away comparator's output time (nan where it did not switch; its search
    runs until the next transition reaches the RX, `onset` after its symbol time; away_end that time).
    Windows: from half a symbol before to half a symbol after each symbol time plus the latency; a window
    outside the waves raises, or with skip the transition is left out. With spread (V, one a comparator) and
    late +1 or -1, each deciding comparator's trip moves by spread toward its later (+1) or earlier (-1)
    crossing in every transition: the crosstalk as amplitude noise, its crossing time moved by spread over the
    input's slope there and its delay taken at that slope."""
    t = np.asarray(t, float)
    v = np.stack([np.asarray(x, float) for x in (ra, rb, rc)])
    diff = v - v[[1, 2, 0]]
    trips = np.asarray(trips, float)
    st = np.asarray(symbol_times, float)
    lat = latency(blocks) if lat is None else lat
    onset = latency(blocks, level=0.02) if onset is None else onset
    ks = range(len(states)) if initial is not None else range(1, len(states))
    out = {k: [] for k in ("k", "full", "half", "decision", "decided", "away", "away_end")}
    for k in ks:
        p = int(initial if (k == 0) else states[k - 1])
        q = int(states[k])
        before = st[k] - st[k - 1] if k > 0 else UI
        after = st[k + 1] - st[k] if k + 1 < len(st) else UI
        w0, w1 = st[k] + lat - before / 2, st[k] + lat + after / 2
        w_away = st[k] + after + onset
        if w0 < t[0] or max(w1, w_away) > t[-1]:
            if skip:
                continue
            raise ValueError(f"transition {k}: window {w0:.4g}..{w1:.4g} s outside the waves")
        times = {}
        for role, (j, sense) in zip(("full", "half"), roles(p, q)[:2]):
            trip = trips[j] + (late * sense * spread[j] if spread is not None else 0.0)
            tc, dirn, slope = _crossings(t, diff[j], trip, w0, w1)
            end_ok = (np.interp(w1, t, diff[j]) - trip) * sense > 0
            if not end_ok:
                raise EyeClosed(f"transition {k} ({'ABC'[p]}->{'ABC'[q]}): {COMPARATORS[j]} does not end on "
                                f"its new side: the eye is closed")
            last = np.nonzero(dirn == sense)[0]
            if last.size == 0:
                if role == "full":
                    raise ValueError(f"transition {k}: {COMPARATORS[j]} does not switch")
                times[role] = -np.inf
                continue
            i = last[-1]
            d = cmp_delay(blocks, role, "rise" if sense > 0 else "fall", slope[i])
            if d is None:
                raise ValueError(f"blocks cmp: no {role} case for output {'rise' if sense > 0 else 'fall'}")
            times[role] = tc[i] + d
        j, sense = roles(p, q)[2]
        tc, dirn, slope = _crossings(t, diff[j], trips[j], w0, w_away)
        first = np.nonzero(dirn == sense)[0]
        t_away = np.nan
        if first.size:
            i = first[0]
            over = abs(np.interp(w_away, t, diff[j]) - trips[j])
            d = cmp_delay(blocks, "away", "rise" if sense > 0 else "fall", slope[i], over)
            if d is not None:
                t_away = tc[i] + d
        out["k"].append(k)
        out["full"].append(times["full"])
        out["half"].append(times["half"])
        later = "full" if times["full"] >= times["half"] else "half"
        out["decision"].append(times[later])
        out["decided"].append(roles(p, q)[0 if later == "full" else 1][0])
        out["away"].append(t_away)
        out["away_end"].append(w_away)
    return {k: np.asarray(x) for k, x in out.items()}


# ---- state walk over the ISI span -------------------------------------------------------------------

def de_bruijn(order):
    """Binary de Bruijn sequence of this order (every order-bit window once, cyclically), as a 0/1 list
    (the recursive construction over Lyndon words)."""
    a, seq = [0] * (2 * order + 1), []

    def db(t, p):
        if t > order:
            if order % p == 0:
                seq.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        db(t + 1, p)
        if a[t - p] == 0:
            a[t] = 1
            db(t + 1, t)
    db(1, 1)
    return seq


def walk(bits, start):
    """States after each bit (1 clockwise A->B->C, 0 counter-clockwise), from state `start`."""
    out, s = [], start
    for b in bits:
        s = (s + (1 if b else -1)) % 3
        out.append(s)
    return out


def symbol_times(n, duty_error, t0=0.0):
    """Times of n symbols: intervals UI + duty_error/2 and UI - duty_error/2 alternately (even minus odd)."""
    iv = np.where(np.arange(n) % 2 == 0, UI + duty_error / 2, UI - duty_error / 2)
    return t0 + np.concatenate(([0.0], np.cumsum(iv[:-1])))


def enumerate_walks(blocks, span, resp, lat):
    """The state walk over every (span + 1)-bit history, on all three wire assignments: per start state a
    de Bruijn sequence of order span + 1 after a warm-up of its own last span + 1 bits. Returns a list of
    dicts (states, times, t, ra, rb, rc, first = index of the first judged symbol)."""
    order = span + 1
    seq = de_bruijn(order)
    bits = seq[-order:] + seq + seq[:2]
    out = []
    for start in range(3):
        states = walk(bits, start)
        times = symbol_times(len(states), blocks["tx"]["duty_error"])
        t = np.arange(times[0] - 2 * UI, times[-1] + 3 * UI, DT)
        ra, rb, rc = waves(blocks, states, times, t, initial=start, resp=resp)
        out.append(dict(initial=start, states=np.asarray(states), times=times, t=t, ra=ra, rb=rb, rc=rc,
                        first=order, last=order + len(seq)))
    return out


# ---- mismatch run and calibration -------------------------------------------------------------------
# The comparator's trip point at level L (cal: vcal, where offset_cal runs; full, half: the two crossings) and
# code c, for a sample of threshold shifts dv (one a device):
#     T_L(c) = T0_L + g_L(sign c) transfer(c) + sum_d s_L,d(c) dv_d
# T0_L the nominal trip at code 0; transfer(c) measured at the full crossing, scaled to level L by the ratio of
# the nominal trips' moves from code 0 to that sign's end (g_full = 1); s_L,d(c) the trip's sensitivity to
# device d: for a device the code switches (a DAC unit path, the sign steering) its sensitivity at that sign's
# end times the fraction of its end current it carries at c (on: 0 where its unit is off, ~1 where on); for
# every other device its sensitivity at code 0, moved linearly in |c| to its sensitivity at that sign's end.
LEVELS = ("cal", "full", "half")
ENDS = ("zero", "pos", "neg")
TRIM_SPAN_MIN = 1e-3        # V: a trim that moves the trip less at an end has no gain to scale by


def _level_block(cmp, key, n):
    """cmp[key][L][end] for every level and end, each a finite vector of n values (n = 0: a number)."""
    table = cmp.get(key)
    if not isinstance(table, dict):
        raise KeyError(f"blocks cmp lacks {key}")
    out = {}
    for L in LEVELS:
        for end in ENDS:
            try:
                v = table[L][end]
            except (KeyError, TypeError):
                raise KeyError(f"blocks cmp {key} lacks {L}.{end}") from None
            a = _finite(v, f"cmp.{key}.{L}.{end}")
            if a.shape != ((n,) if n else ()):
                raise ValueError(f"blocks cmp {key}.{L}.{end}: {a.size} values, {n or 1} expected")
            out[L, end] = a
    return out


def trip_model(blocks, devs):
    """(nominal trips (3 levels x 127 codes), sensitivities (3 x 127 x devices)), levels in LEVELS' order."""
    cmp = blocks["cmp"]
    m = offset.MAX_CODE
    if list(cmp.get("devices", devs)) != list(devs):
        raise ValueError("blocks cmp devices differ from the cell's device order")
    trip_at = _level_block(cmp, "trip_at", 0)
    sens_at = _level_block(cmp, "sens_at", len(devs))
    switched = list(cmp.get("switched", ()))
    on = np.asarray(cmp.get("on", ()), float)
    if not switched or on.shape != (len(switched), 2 * m + 1) or not np.all(np.isfinite(on)):
        raise ValueError("blocks cmp switched/on: one row of 127 finite fractions a switched device")
    if set(switched) - set(devs):
        raise ValueError(f"blocks cmp switched names devices the cell lacks: {sorted(set(switched) - set(devs))}")
    transfer = _finite(cmp["transfer"], "cmp.transfer")
    codes = np.arange(-m, m + 1)
    frac = np.abs(codes) / m
    nominal = np.empty((len(LEVELS), len(codes)))
    sens = np.empty((len(LEVELS), len(codes), len(devs)))
    span = {end: float(trip_at["full", end] - trip_at["full", "zero"]) for end in ("pos", "neg")}
    if min(abs(span["pos"]), abs(span["neg"])) < TRIM_SPAN_MIN:
        raise ValueError("blocks cmp trip_at: the trim does not move the full crossing's trip at +63 or -63")
    sw = {n: k for k, n in enumerate(switched)}
    for i, L in enumerate(LEVELS):
        gain = {end: float(trip_at[L, end] - trip_at[L, "zero"]) / span[end] for end in ("pos", "neg")}
        nominal[i] = trip_at[L, "zero"] + transfer * np.where(codes >= 0, gain["pos"], gain["neg"])
        end_sens = np.where((codes >= 0)[:, None], sens_at[L, "pos"][None], sens_at[L, "neg"][None])
        sens[i] = sens_at[L, "zero"][None] + frac[:, None] * (end_sens - sens_at[L, "zero"][None])
        for d, name in enumerate(devs):
            if name in sw:
                sens[i, :, d] = end_sens[:, d] * on[sw[name]]
    return nominal, sens


def offsets(blocks, cmp_body, seeds):
    """The seeded comparators' trip points (V) at every code: {level: samples x 127} for cal, full and half
    (the model above), and raw (the full crossing at code 0, as mismatch())."""
    devs = [name for _, name, _ in offset.devices(cmp_body)]
    nominal, sens = trip_model(blocks, devs)
    dv = np.array([[offset.draw(cmp_body, seed)[d] for d in devs] for seed in seeds], float).reshape(-1, len(devs))
    out = {L: nominal[i][None] + dv @ sens[i].T for i, L in enumerate(LEVELS)}
    out["raw"] = out["full"][:, offset.MAX_CODE].copy()
    return out


def mismatch(blocks, cmp_body, seeds):
    """Raw trip points (V) of seeded comparators at the full crossing, code 0: nominal trip + sensitivity .
    delvtrand(seed)."""
    devs = [name for _, name, _ in offset.devices(cmp_body)]
    sens = np.asarray(blocks["cmp"]["sensitivity"], float)
    if len(sens) != len(devs):
        raise ValueError(f"blocks cmp sensitivity has {len(sens)} values, the cell {len(devs)} devices")
    if "devices" in blocks["cmp"] and list(blocks["cmp"]["devices"]) != devs:
        raise ValueError("blocks cmp devices differ from the cell's device order")
    raw = []
    for seed in seeds:
        shift = offset.draw(cmp_body, seed)
        raw.append(blocks["cmp"]["trip"] + float(sens @ np.array([shift[d] for d in devs])))
    return np.array(raw)


def comparator_outputs(trips_cal):
    """outputs[i][c + 63]: comparator i's output (0/1) in calibration (both inputs at vcal) at code c: high
    where its trip point at vcal, trips_cal[i][c + 63], lies below 0."""
    return [[int(x < 0) for x in row] for row in np.asarray(trips_cal, float)]


def residuals(trips, codes):
    """Residual offsets (V) at the codes found: {full, half: each sample's trip at its code at that crossing;
    worst: the larger in magnitude of the two, signed}."""
    idx = np.asarray(codes, int) + offset.MAX_CODE
    rows = np.arange(len(idx))
    full, half = trips["full"][rows, idx], trips["half"][rows, idx]
    return {"full": full, "half": half, "worst": np.where(np.abs(half) > np.abs(full), half, full)}


# ---- timing margin ----------------------------------------------------------------------------------

def trip_sets(r):
    """The eight sign patterns of a residual r (or one a comparator) on the three comparators."""
    return [np.array([sa, sb, sc]) * r for sa in (-1, 1) for sb in (-1, 1) for sc in (-1, 1)]


def intervals(dec, times, first, last):
    """Decision-to-decision intervals of the judged symbols, and the symbol intervals they come from."""
    k = dec["k"]
    sel = (k >= first) & (k < last)
    d = dec["decision"][sel]
    return np.diff(d), np.diff(times[k[sel]])


def margin_terms(rx, t_short, rck_low_short):
    """The three sides (s) of the architecture's timing table, from the receiver's blocks and the shortest
    decision interval at 1e-12:
    hold = sampling edge - rdat settled (one crossing; per transition where the blocks give
    sample_after_rdat_min, else the earliest edge less the latest rdat) - the latch's setup (the second
    reading's case 1);
    setup = next rdat change - sampling edge at the shortest interval - the latch's hold;
    divider = rck low time at the shortest interval - div_low_need."""
    rdat_change = rx.get("rdat_settle_min", rx["rdat_settle"])
    edge_after_rdat = rx.get("sample_after_rdat_min", rx["sample_after_rck_min"] - rx["rdat_settle"])
    hold = edge_after_rdat - rx["des_setup"]
    setup = t_short + rx["rck_delay_min"] - rx["rck_delay_max"] + rdat_change - rx["sample_after_rck_max"] \
        - rx["des_hold"]
    divider = rck_low_short - rx["div_low_need"]
    return hold, setup, divider


def hold_race(rx, t_short):
    """The old winner's hold race (design review R14): the shortest interval at 1e-12 less the shortest win at
    which tdd's hold still works (rx win_need, bench/blocks_rx_back.py hold_needs: the new winner's hold node
    charged before it loses, and the old winner's hold copy fallen before the winner after next reaches its
    term). Negative where a winner of the shortest interval loses before its hold is set up, or where a hold
    outlasts the next winner."""
    return t_short - rx["win_need"]


def shortest(t_det, jitter_pp, q=Q_BER, rj=RJ):
    """Shortest interval at the BER of q: the deterministic shortest, less the TX's peak-peak symbol jitter,
    less q times the rms of two independent crossings."""
    return t_det - jitter_pp - q * math.sqrt(2) * rj


def bathtub(slack, x, rj=RJ):
    """Estimated error rate of a sampling position x (s) against the setup-side slacks (s, one a history):
    mean over histories of P(slack + noise < x), noise of two crossings (sigma sqrt(2) rj)."""
    s = np.asarray(slack, float)[None, :]
    z = (np.asarray(x, float)[:, None] - s) / (math.sqrt(2) * rj)
    return np.mean(0.5 * scipy.special.erfc(-z / math.sqrt(2)), axis=1)


def calibration(trips_cal, rtlcal, folder=None, lanes=24):
    """offset_cal on the mismatch run's comparators, `lanes` at once (eight lanes of three), each on its outputs
    at vcal (comparator_outputs): the cycles of the slowest group, every code and flag. rtlcal(outputs, stale,
    folder) is the logic's runner (toril.rtlcal.run: rtl/offset_cal.sv in Icarus). Each comparator's stale
    output opposes its offset (design review M5)."""
    outputs = comparator_outputs(trips_cal)
    stale = [1 - row[offset.MAX_CODE] for row in outputs]
    cycles, codes, flags = 0, [], []
    for g in range(0, len(outputs) - lanes + 1, lanes):
        cal = rtlcal(outputs[g:g + lanes], stale[g:g + lanes], folder)
        if len(cal["codes"]) != lanes or len(cal["flags"]) != lanes:
            raise ValueError("the calibration returned a code and a flag for other than every comparator")
        cycles = max(cycles, int(cal["cycles"]))
        codes += list(cal["codes"])
        flags += list(cal["flags"])
    if not codes:
        raise ValueError(f"the mismatch run needs at least {lanes} comparators")
    return {"cycles": cycles, "codes": codes, "flags": flags}


def eye(walks):
    """The architecture's eye height on the model's waves (toril.measure.eye_height), the smallest of the walks."""
    return min(measure.eye_height(w["t"], w["ra"], w["rb"], w["rc"], w["times"][w["first"]:w["last"]],
                                  w["states"][w["first"]:w["last"]], UI, latency_span=(0.0, 3 * UI))["eye"]
               for w in walks)


def shortest_decision(blocks, walks, r, lat, onset, spread=None):
    """Decision-to-decision intervals of every judged history at each sign pattern of trip points +-r:
    (deterministic shortest, every interval). With spread (crosstalk, V a comparator) each interval runs from
    its first decision at its latest to the next at its earliest (decisions' spread)."""
    ivs = []
    for w in walks:
        for trips in trip_sets(r):
            args = (blocks, w["ra"], w["rb"], w["rc"], w["t"], w["states"], w["times"], trips)
            if spread is None:
                dec = decisions(*args, lat=lat, onset=onset)
                ivs.append(intervals(dec, w["times"], w["first"], w["last"])[0])
                continue
            early = decisions(*args, lat=lat, onset=onset, spread=spread, late=-1)
            later = decisions(*args, lat=lat, onset=onset, spread=spread, late=1)
            sel = (later["k"] >= w["first"]) & (later["k"] < w["last"])
            ivs.append(early["decision"][sel][1:] - later["decision"][sel][:-1])
    ivs = np.concatenate(ivs)
    return float(np.min(ivs)), ivs


def shortest_decision_or_closed(blocks, walks, r, lat, onset, spread=None):
    """shortest_decision, and whether the eye is closed: where a transition never decides at trips +-r, no
    interval carries its bit, so the shortest decision interval is taken as zero (the margin then comes out
    negative and the row fails)."""
    try:
        t_det, ivs = shortest_decision(blocks, walks, r, lat, onset, spread)
        return t_det, ivs, False
    except EyeClosed:
        return 0.0, np.zeros(1), True


def race_term(blocks, walks, r, skew, resp, lat, onset):
    """Second review, case 4: every rising edge `skew` late, trip points +-r in every sign pattern; per
    transition the away comparator's output time less the half comparator's (where the half one switches).
    Returns (smallest, transitions where the away comparator switched); where none switched, a lower bound:
    the smallest time from the half comparator's output to the end of the away comparator's search, plus the
    shortest away delay of the cases."""
    race, bound, switched = np.inf, np.inf, 0
    away_floor = min(c["delay"] for c in blocks["cmp"]["cases"] if c["kind"] == "away" and c["delay"] is not None)
    for w in walks:
        ra, rb, rc = waves(blocks, w["states"], w["times"], w["t"], initial=w["initial"], rise_lag=skew,
                           resp=resp)
        for trips in trip_sets(r):
            dec = decisions(blocks, ra, rb, rc, w["t"], w["states"], w["times"], trips, lat=lat + skew / 2,
                            onset=onset)
            sel = (dec["k"] >= w["first"]) & (dec["k"] < w["last"]) & np.isfinite(dec["half"])
            hit = sel & np.isfinite(dec["away"])
            switched += int(np.sum(hit))
            if np.any(hit):
                race = min(race, float(np.min(dec["away"][hit] - dec["half"][hit])))
            if np.any(sel & ~hit):
                bound = min(bound, float(np.min(dec["away_end"][sel & ~hit] - dec["half"][sel & ~hit]))
                            + away_floor)
    return (race if switched else bound), switched


# ---- neighbours -------------------------------------------------------------------------------------
# The bundle's 18-port network (toril/channel.py): lane n's near a b c at ports 6n..6n+2, its far a b c at
# 6n+3..6n+5; lane 0 is the victim, lanes 1 and 2 its neighbours. FEXT: every lane sends from the near die. NEXT:
# the neighbours send from the far die, the victim's receive die. The victim's pad voltages are its own response
# plus, for each aggressor wire, the aggressor's driver current through the victim-from-aggressor term.
ARRANGEMENTS = ("fext", "next")
LAYOUTS = ("shielded", "dense")
NEIGHBOURS = (1, 2)
DELTA_STEP = 1e-12          # the stimulus' scan of the neighbours' phase
STIMULUS_CANDIDATES = 16    # the stimulus' worst symbols whose reach is taken again from the neighbours' start
WORST_FIRST = 1e3           # the worst symbol's weight against the others' in the stimulus
CROSS_DC_TOL = 1e-3         # a crosstalk step may end at most 0.1 % of the victim's DC transimpedance


def lane_ports(n, end):
    """Ports of lane n's wires a b c at its near or far end."""
    if end not in ("near", "far"):
        raise ValueError(f"end must be near or far, not {end}")
    return np.arange(3) + 6 * n + (3 if end == "far" else 0)


def driver_end(arrangement):
    """The end of the line where a neighbour's driver sits."""
    if arrangement not in ARRANGEMENTS:
        raise ValueError(f"arrangement must be one of {ARRANGEMENTS}, not {arrangement}")
    return "near" if arrangement == "fext" else "far"


def bundle_admittance(blocks, f, arrangement="fext", layout="shielded", single_ended=False):
    """18x18 nodal admittance of the three lanes with their loads: pads (scaled by cfac) at every port, the
    victim's driver c_out, star, and comparator inputs as in admittance(); each neighbour's driver end its c_out,
    its other end its star, or with single_ended r from each line to ground (three single-ended lines)."""
    if layout not in LAYOUTS:
        raise ValueError(f"layout must be one of {LAYOUTS}, not {layout}")
    drive = driver_end(arrangement)
    f = np.asarray(f, float)
    jw = 2j * np.pi * f
    y = np.array(channel.bundle_y_matrix(f, layout), complex)
    if y.shape != (len(f), 18, 18):
        raise ValueError(f"the bundle's admittance has shape {y.shape}, not ({len(f)}, 18, 18)")
    y += (jw * blocks["cfac"] * channel.C_PAD)[:, None, None] * np.eye(18)[None]
    cap = (jw * blocks["drv"]["c_out"])[:, None, None] * np.eye(3)[None]

    def add(ports, block):
        y[:, ports[:, None], ports[None, :]] += block
    add(lane_ports(0, "near"), cap)
    add(lane_ports(0, "far"), termination(blocks, f) + (jw * 2 * blocks["cmp"]["c_in"])[:, None, None]
        * np.eye(3)[None])
    load = "far" if drive == "near" else "near"
    for n in NEIGHBOURS:
        add(lane_ports(n, drive), cap)
        add(lane_ports(n, load), np.eye(3)[None] / blocks["term"]["r"] if single_ended else termination(blocks, f))
    return y


def bundle_transimpedance(blocks, arrangement="fext", layout="shielded", single_ended=False, f=None):
    """(f, own, cross): the victim's H as transimpedance() gives it, and each neighbour's victim-from-aggressor
    term (nf x 3 x 3, the victim's RX pads per the neighbour's driver currents), the currents' differential part
    as the victim's, or whole with single_ended. At f = 0 the victim's DC solution and no coupling (each line
    its own resistor between stitched grounds)."""
    f = frequencies() if f is None else np.asarray(f, float)
    ac = f > 0
    z = np.linalg.inv(bundle_admittance(blocks, f[ac], arrangement, layout, single_ended))
    rx = lane_ports(0, "far")
    z_rx = z[:, rx, :]
    own = np.empty((len(f), 3, 3), complex)
    own[ac] = z_rx[:, :, lane_ports(0, "near")] @ projector()
    own[~ac] = dc_solution(blocks)
    cross = []
    for n in NEIGHBOURS:
        c = np.zeros((len(f), 3, 3), complex)
        c[ac] = z_rx[:, :, lane_ports(n, driver_end(arrangement))] @ (np.eye(3) if single_ended else projector())
        cross.append(c)
    return f, own, cross


_BUNDLE = {}


def bundle_responses(blocks, arrangement="fext", layout="shielded", single_ended=False):
    """{"own": (t, h, s), "cross": [(t, h, s) a neighbour]} on the DT grid (as responses()), kept for the
    blocks' network values. The victim's step must end at its DC solution, a crosstalk step near zero on the
    comparator differences. (On the pads a crosstalk step may keep a common-mode part: the victim's common mode
    has no DC path in the network, the TX loop that holds it being far slower than a symbol.)"""
    key = (blocks["cfac"], blocks["drv"]["c_out"], blocks["cmp"]["c_in"],
           *(blocks["term"][k] for k in ("r", "rt", "ct")), arrangement, layout, single_ended)
    if key in _BUNDLE:
        return _BUNDLE[key]
    if len(_BUNDLE) > 8:
        _BUNDLE.clear()
    f, own, cross = bundle_transimpedance(blocks, arrangement, layout, single_ended)
    dc = dc_solution(blocks)
    t, h, s = impulse_step(f, own)
    if np.max(np.abs(s[-1] - dc)) > 0.01 * np.max(np.abs(dc)):
        raise ValueError(f"the victim's step in the bundle ends at {s[-1].ravel()} ohm, its DC solution is "
                         f"{dc.ravel()} ohm")
    out = {"own": (t, h, s), "cross": []}
    for n, c in zip(NEIGHBOURS, cross):
        tc, hc, sc = impulse_step(f, c)
        if np.max(np.abs(differences(sc[-1]))) > CROSS_DC_TOL * np.max(np.abs(dc)):
            raise ValueError(f"the crosstalk step from neighbour {n} ends at {differences(sc[-1]).ravel()} ohm on "
                             f"the comparator differences, not near zero")
        out["cross"].append((tc, hc, sc))
    _BUNDLE[key] = out
    return out


def differences(x):
    """Comparator differences d_j = v_j - v_(j+1) of pad values along axis 0 (cab, cbc, cca)."""
    x = np.asarray(x)
    return x - x[[1, 2, 0]]


def crosstalk_waves(blocks, states, symbol_times, t, resp, initial=None):
    """An aggressor's contribution (V, 3 x len(t)) to the victim's RX pads: its state sequence through its
    victim-from-aggressor response."""
    return superpose(blocks, states, symbol_times, t, resp, initial)


def edge_table(blocks, resp, single_ended=False, pads=False):
    """(tau, E): one aggressor edge on the victim's comparator differences (V) at tau after its symbol time (the
    driver's shape time), tau from the shape's start to where every entry has settled. Three-phase code:
    E[j, p, q] for the high wire moving from p to q (p = q zero). single_ended (three NRZ lines): E[j, w, b0, b1]
    for wire w going from bit b0 to b1 (a rise 0 -> 1, a fall 1 -> 0). pads: the victim's pads instead (j a pad)."""
    st, rise, fall = shapes(blocks["drv"])
    tr, h, _ = resp
    hd = np.moveaxis(h, 0, -1)                                 # (victim pad, aggressor wire, time)
    hd = hd if pads else differences(hd)
    di = blocks["drv"]["i_high"] - blocks["drv"]["i_low"]
    tau = st[0] + DT * np.arange(len(tr) + int(math.ceil((st[-1] - st[0]) / DT)))
    up_shape = np.interp(tau, st, rise, left=0.0, right=1.0)
    down_shape = np.interp(tau, st, fall, left=1.0, right=0.0) - 1.0
    up = np.array([[scipy.signal.fftconvolve(up_shape, hd[j, w])[:len(tau)] for w in range(3)]
                   for j in range(3)]) * DT * di
    down = np.array([[scipy.signal.fftconvolve(down_shape, hd[j, w])[:len(tau)] for w in range(3)]
                     for j in range(3)]) * DT * di
    if single_ended:
        e = np.zeros((3, 3, 2, 2, len(tau)))
        e[:, :, 0, 1], e[:, :, 1, 0] = up, down
    else:
        e = up[:, None, :, :] + down[:, :, None, :]
        for p in range(3):
            e[:, p, p] = 0.0
    flat = e.reshape(-1, len(tau))
    off = np.max(np.abs(flat - flat[:, -1:]), axis=0) > SETTLE_TOL * np.max(np.abs(flat))
    cut = int(np.nonzero(off)[0][-1]) + 2 if np.any(off) else 2
    return tau[:cut], e[..., :cut]


def _window(tau, duty_error):
    """Symbol times (s) of an aggressor's window about its symbol 0, for symbol 0 at either parity: (times of
    shape (2, m), index of symbol 0), every symbol whose edge can reach an instant in [0, UI) after symbol 0."""
    before = int(math.ceil((tau[-1] - tau[0]) / (UI - abs(duty_error)))) + 1
    after = int(math.ceil((UI - tau[0]) / (UI - abs(duty_error)))) + 1
    times = symbol_times(before + after + 2, duty_error)
    return np.stack([times[p:p + before + after + 1] - times[p + before] for p in (0, 1)]), before


def peak_table(tau, e, duty_error):
    """P (2 x 3 x instants): the largest crosstalk of one aggressor on each comparator difference, P[0] upward
    and P[1] downward (as a positive value), at each instant u = DT i in [0, UI) after one of its symbols, over
    every history of its symbols and every wire assignment: a dynamic programme over its states, each symbol
    one edge (the code: the high wire rotates; NRZ (e of edge_table's single_ended): each wire's bits, the
    wires independent)."""
    u = DT * np.arange(int(round(UI / DT)))
    windows, _ = _window(tau, duty_error)
    code = e.ndim == 4
    best = np.full((2, 3, len(u)), -np.inf)
    for times in windows:
        idx = np.rint((u[None, :] - times[:, None] - tau[0]) / DT).astype(int)     # (symbols, instants)
        valid = (idx >= 0) & (idx < len(tau))
        idx = np.clip(idx, 0, len(tau) - 1)
        for sign_i, sign in enumerate((1.0, -1.0)):
            if code:
                value = np.zeros((3, len(u), 3))                   # (j, instant, state)
                for m in range(len(times)):
                    c = sign * np.where(valid[m][None, None, None, :], e[:, :, :, idx[m]], 0.0)  # j p q u
                    c = np.moveaxis(c, 3, 1)                       # j u p q
                    step = value[:, :, :, None] + np.where(np.eye(3, dtype=bool), -np.inf, c)
                    value = np.max(step, axis=2)
                total = np.max(value, axis=2)
            else:
                total = np.zeros((3, len(u)))
                for w in range(3):
                    value = np.zeros((3, len(u), 2))
                    ew = e[:, w]
                    for m in range(len(times)):
                        c = sign * np.where(valid[m][None, None, None, :], ew[..., idx[m]], 0.0)
                        step = value[:, :, :, None] + np.moveaxis(c, 3, 1)
                        value = np.max(step, axis=2)
                    total += np.max(value, axis=2)
            best[sign_i] = np.maximum(best[sign_i], total)
    return best


def crosstalk(blocks, bresp, phase, single_ended=False):
    """The neighbours' crosstalk on the victim's comparator differences, both neighbours summed at one phase
    and one sign, each at its worst history (peak distortion): {"per_cmp": V a comparator at the worst phase,
    "peak": the largest, "cmp": its index, "delta": the neighbours' lag behind the victim (s, [0, UI)) that puts
    it at the victim's sampling phase `phase` (s after its symbol), "upward": whether it pushes its difference
    up, "table": the summed P of peak_table}."""
    total = None
    for resp in bresp["cross"]:
        tau, e = edge_table(blocks, resp, single_ended)
        p = peak_table(tau, e, blocks["tx"]["duty_error"])
        total = p if total is None else total + p
    per_cmp = np.max(total, axis=(0, 2))
    sign, j, i = np.unravel_index(int(np.argmax(total)), total.shape)
    delta = (phase - DT * i) % UI
    return {"per_cmp": per_cmp, "peak": float(per_cmp[j]), "cmp": int(j), "delta": float(delta),
            "upward": sign == 0, "table": total}


def eye_spread(walks, spread):
    """Eye height (as eye()) less each comparator difference's crosstalk bound spread (V a comparator): at each
    symbol min over the low wires Y of V_s - V_Y - spread of the pair (s, Y), one phase a walk scanned over
    0..3 UI, the largest smallest value, the smallest over the walks."""
    spread = np.asarray(spread, float)
    pair = np.array([[0.0 if s == y else spread[comparator(s, y)] for y in range(3)] for s in range(3)])
    out = np.inf
    for w in walks:
        st = w["times"][w["first"]:w["last"]]
        ss = np.asarray(w["states"][w["first"]:w["last"]], int)
        wires = np.stack([w["ra"], w["rb"], w["rc"]])
        low1, low2 = (ss + 1) % 3, (ss + 2) % 3
        cols = np.arange(ss.size)
        best = -np.inf
        for phi in np.arange(0.0, 3 * UI + DT / 2, DT):
            v = np.stack([np.interp(st + phi, w["t"], x) for x in wires])
            vh = v[ss, cols]
            fig = np.minimum(vh - v[low1, cols] - pair[ss, low1], vh - v[low2, cols] - pair[ss, low2])
            best = max(best, float(np.min(fig)))
        out = min(out, best)
    return out


def false_winner_margin(race):
    """The false-winner race at 1e-12: the race term less Q times the rms of its two crossings' jitter."""
    return race - Q_BER * math.sqrt(2) * RJ


def with_neighbours(blocks, r_max, arrangement="fext", layout="shielded", wire_skew=WIRE_SKEW, race=False):
    """The model of the victim among two neighbours: the crosstalk figure, the eye height and the timing margin
    with the crosstalk as a bound on every comparator difference at every crossing (its worst history is far
    likelier than 1e-12, so its distribution at 1e-12 is its bound), and with race the false-winner race with
    RACE_LIMIT_R and the crosstalk together on every comparator. No supply path: crosstalk through the channel
    only."""
    rx, tx = blocks["rx"], blocks["tx"]
    bresp = bundle_responses(blocks, arrangement, layout)
    resp = bresp["own"]
    t_settle, span = isi_span(resp[0], resp[2])
    lat, onset = latency(blocks, resp), latency(blocks, resp, level=0.02)
    walks = enumerate_walks(blocks, span, resp, lat)
    phases = [measure.eye_height(w["t"], w["ra"], w["rb"], w["rc"], w["times"][w["first"]:w["last"]],
                                 w["states"][w["first"]:w["last"]], UI, latency_span=(0.0, 3 * UI))
              for w in walks]
    phase = min(phases, key=lambda e: e["eye"])["phase"]
    xt = crosstalk(blocks, bresp, phase)
    spread = xt["per_cmp"]
    t_det, _, closed = shortest_decision_or_closed(blocks, walks, r_max, lat, onset, spread=spread)
    t_short = shortest(t_det, tx["symbol_jitter_pp"])
    rck_low_short = t_short + rx["rck_delay_min"] - rx["rck_delay_max"] - rx["rck_width_max"]
    hold, setup, divider = margin_terms(rx, t_short, rck_low_short)
    win = hold_race(rx, t_short)
    out = dict(xtalk=spread, xtalk_peak=xt["peak"], xtalk_cmp=xt["cmp"], delta=xt["delta"],
               eye_own=eye(walks), eye_height=eye_spread(walks, spread), hold=hold, setup=setup, divider=divider,
               hold_race=win, timing_margin=min(hold, setup, divider, win), t_det_min=t_det, t_short=t_short,
               eye_closed=closed, isi_span=span, phase=phase)
    if race and not closed:
        r = RACE_LIMIT_R + spread
        out["race"], out["race_switched"] = race_term(blocks, walks, r, wire_skew, resp, lat, onset)
        out["false_winner_margin"] = false_winner_margin(out["race"])
    return out


def code_against_nrz(blocks, arrangement="fext", layout="shielded"):
    """The reference design's claim: the crosstalk of an aggressor sending the three-phase code against the same
    three wires as three single-ended NRZ lines of the same current swing (each line i_low or i_high, its own
    r to ground at the far end), each at its worst phase and history, neighbour 1 alone: {"code", "nrz"}, V a
    comparator difference."""
    out = {}
    for name, single in (("code", False), ("nrz", True)):
        bresp = bundle_responses(blocks, arrangement, layout, single_ended=single)
        out[name] = crosstalk(blocks, {"cross": bresp["cross"][:1]}, 0.0, single_ended=single)["per_cmp"]
    return out


def _closing(blocks, states, times, t, v, phase):
    """Per victim symbol at the sampling phase: (eye of the symbol, its deciding difference j (the high wire
    against its lower low wire), the sign s with which crosstalk s * d_j closes it)."""
    vs = np.stack([np.interp(times + phase, t, x) for x in v])
    cols = np.arange(len(states))
    low1, low2 = (states + 1) % 3, (states + 2) % 3
    e1, e2 = vs[states, cols] - vs[low1, cols], vs[states, cols] - vs[low2, cols]
    low = np.where(e1 <= e2, low1, low2)
    j = np.array([comparator(s, y) for s, y in zip(states, low)], int)
    sign = np.where(j == states, -1.0, 1.0)          # d_j = v_j - v_(j+1): the high wire first pushes it down
    return np.minimum(e1, e2), j, sign


def _worst_bits(tau, e, aggressor_times, instants, j, weight, start):
    """One neighbour's bits maximising sum_k weight_k * (its crosstalk on difference j_k at instants_k), from
    state `start`, by dynamic programming over its states (each bit one rotation): (the sum, bits)."""
    idx = np.rint((instants[None, :] - aggressor_times[:, None] - tau[0]) / DT).astype(int)
    valid = (idx >= 0) & (idx < len(tau))
    g = e[j[None, :], :, :, np.clip(idx, 0, len(tau) - 1)]                 # (symbols, instants, p, q)
    c = np.einsum("mkpq,mk->mpq", g, valid * weight[None, :])
    value = np.full(3, -np.inf)
    value[start] = 0.0
    back = np.zeros((len(aggressor_times), 3), int)
    for m in range(len(aggressor_times)):
        step = value[:, None] + np.where(np.eye(3, dtype=bool), -np.inf, c[m])
        back[m] = np.argmax(step, axis=0)
        value = np.max(step, axis=0)
    state = int(np.argmax(value))
    states = [state]
    for m in range(len(aggressor_times) - 1, 0, -1):
        state = int(back[m, state])
        states.append(state)
    states = [start] + states[::-1]
    bits = [int(q == (p + 1) % 3) for p, q in zip(states[:-1], states[1:])]
    return float(np.max(value)), bits


def aggressor_stimulus(blocks, victim_bits, arrangement="fext", layout="shielded", start=0):
    """The two neighbours' bits that close the victim's eye most at its worst histories in this run of its bits,
    and their phase. The neighbours are the victim's transmitter again, out of reset with it: state `start`
    before bit 0, and their symbol k a delta after the victim's symbol k. Each victim symbol k has its eye at the
    eye's sampling phase (on the bundle's network), the difference that sets it (the high wire against its lower
    low wire) and the most crosstalk that both neighbours can put on that difference there (peak_table), so the
    least eye that each symbol can be pushed to. delta is the one that pushes the least of these lowest. The
    STIMULUS_CANDIDATES lowest are reached again from the neighbours' start (a symbol near the start cannot take
    every history), and the lowest of them is the worst symbol. It and then the others in order, each whose
    neighbours' window of symbols is still free, are taken, and the neighbours' bits maximise the crosstalk
    closing the symbols taken, the worst first (WORST_FIRST), by dynamic programming over their states (the
    windows repeat where the victim's history repeats). Returns {"bits": [neighbour 1, neighbour 2], each a
    0/1 list as long as victim_bits; "delta_s"; "xtalk_mv": both neighbours' crosstalk closing the symbol that
    sets the eye with them; "eye_alone_mv", "eye_mv": the victim's eye without and with them (the eye's phase
    scanned again); "phase_s": the sampling phase after the victim's symbol; "symbols": the symbols taken}."""
    check(blocks)
    bits = [int(b) for b in victim_bits]
    if not bits or any(b not in (0, 1) for b in victim_bits):
        raise ValueError("victim_bits must be a non-empty list of 0 and 1")
    if start not in (0, 1, 2):
        raise ValueError(f"start must be a state 0, 1 or 2, not {start}")
    bresp = bundle_responses(blocks, arrangement, layout)
    states = np.asarray(walk(bits, start), int)
    times = symbol_times(len(states), blocks["tx"]["duty_error"])
    t = np.arange(times[0] - 2 * UI, times[-1] + 5 * UI, DT)
    v = np.stack(waves(blocks, states, times, t, initial=start, resp=bresp["own"]))
    alone = measure.eye_height(t, *v, times, states, UI, latency_span=(0.0, 3 * UI))
    phase = alone["phase"]
    eye_k, j, sign = _closing(blocks, states, times, t, v, phase)
    side = np.where(sign > 0, 0, 1)

    # the least eye each symbol can reach, and the phase that reaches the least
    tables = [edge_table(blocks, c) for c in bresp["cross"]]
    peak = sum(peak_table(tau, e, blocks["tx"]["duty_error"]) for tau, e in tables)
    n_u = peak.shape[2]
    deltas = np.arange(0.0, UI, DELTA_STEP)
    reach = [eye_k - peak[side, j, int(round(((phase - d) % UI) / DT)) % n_u] for d in deltas]
    delta = float(deltas[int(np.argmin([np.min(r) for r in reach]))])
    reach = reach[int(np.argmin([np.min(r) for r in reach]))]

    # the worst symbol as the neighbours can reach it from their start, then the others whose windows are free
    order = np.argsort(reach, kind="stable")
    reached = []
    for k in order[:STIMULUS_CANDIDATES]:
        weight = np.zeros(len(states))
        weight[k] = sign[k]
        close = sum(_worst_bits(tau, e, times + delta, times + phase, j, weight, start)[0] for tau, e in tables)
        reached.append(eye_k[k] - close)
    worst = int(order[int(np.argmin(reached))])
    tau_first = min(tau[0] for tau, _ in tables)
    tau_last = max(tau[-1] for tau, _ in tables)
    taken, free = [], np.ones(len(states), bool)
    for k in [worst] + [int(k) for k in order if k != worst]:
        lo = int(np.searchsorted(times, times[k] + phase - delta - tau_last))
        hi = int(np.searchsorted(times, times[k] + phase - delta - tau_first, side="right"))
        if free[lo:hi].all():
            taken.append(k)
            free[lo:hi] = False
    weight = np.zeros(len(states))
    weight[taken] = sign[taken]
    weight[worst] *= WORST_FIRST
    chosen = [_worst_bits(tau, e, times + delta, times + phase, j, weight, start)[1] for tau, e in tables]
    x = np.zeros_like(v)
    for nb, resp in zip(chosen, bresp["cross"]):
        x += crosstalk_waves(blocks, walk(nb, start), times + delta, t, resp, initial=start)
    both = measure.eye_height(t, *(v + x), times, states, UI, latency_span=(0.0, 3 * UI))
    k = both["worst"]
    close = sign[k] * np.interp(times[k] + phase, t, differences(x)[j[k]])
    return {"bits": chosen, "delta_s": delta, "xtalk_mv": float(close) * 1e3, "eye_alone_mv": alone["eye"] * 1e3,
            "eye_mv": both["eye"] * 1e3, "phase_s": float(phase), "symbols": taken}


def model_for_lane(blocks, states, symbol_times, t, trips, aggressors=None, arrangement="fext",
                   layout="shielded"):
    """The model on the lane's own symbols (states 0/1/2 from symbol_times on, the state before the first held):
    (ra, rb, rc at t, decision time of each symbol, nan for the first and where its window leaves t). With
    aggressors, a (symbol times, states) pair a neighbour as measure.symbol_states gives them, the network is
    the bundle's and each neighbour's symbols add their crosstalk."""
    check(blocks)
    if aggressors is None:
        resp, cross = responses(blocks), []
    else:
        bresp = bundle_responses(blocks, arrangement, layout)
        resp, cross = bresp["own"], bresp["cross"]
        if len(aggressors) != len(cross):
            raise ValueError(f"aggressors: {len(aggressors)} given, the bundle has {len(cross)} neighbours")
    lat, onset = latency(blocks, resp), latency(blocks, resp, level=0.02)
    v = np.stack(waves(blocks, states, symbol_times, t, resp=resp))
    for (sym_t, sym_s), c in zip(aggressors or (), cross):
        v += crosstalk_waves(blocks, sym_s, sym_t, t, c)
    dec = decisions(blocks, v[0], v[1], v[2], t, states, symbol_times, trips, lat=lat, onset=onset, skip=True)
    out = np.full(len(states), np.nan)
    out[dec["k"].astype(int)] = dec["decision"]
    return v[0], v[1], v[2], out


# ---- the model at one corner ------------------------------------------------------------------------

def run(blocks, cmp_body, rtlcal, seeds=range(1, 241), folder=None, wire_skew=WIRE_SKEW, neighbours=True):
    """The model at the blocks' corner; returns the figures (SI units) and what the plots need. neighbours adds
    the victim among two neighbours (with_neighbours: FEXT shielded with the race, FEXT dense, NEXT shielded)
    and the code against three NRZ lines (code_against_nrz, FEXT shielded and dense)."""
    check(blocks)
    rx, tx = blocks["rx"], blocks["tx"]
    resp = responses(blocks)
    t_settle, span = isi_span(resp[0], resp[2])
    lat, onset = latency(blocks, resp), latency(blocks, resp, level=0.02)

    seeds = list(seeds)
    trips = offsets(blocks, cmp_body, seeds)
    cal = calibration(trips["cal"], rtlcal, folder)
    n = len(cal["codes"])
    res = residuals({L: trips[L][:n] for L in LEVELS}, cal["codes"])
    r_max = float(np.max(np.abs(res["worst"])))
    first = min(n, OFFSET_BENCH_SAMPLES)

    walks = enumerate_walks(blocks, span, resp, lat)
    t_det, ivs, closed = shortest_decision_or_closed(blocks, walks, r_max, lat, onset)
    # the race needs every transition decided: none where the eye is closed
    race, race_switched = (None, 0) if closed else race_term(blocks, walks, r_max, wire_skew, resp, lat, onset)
    race_limit, _ = race_term(blocks, walks, RACE_LIMIT_R, wire_skew, resp, lat, onset)

    t_short = shortest(t_det, tx["symbol_jitter_pp"])
    rck_low_short = t_short + rx["rck_delay_min"] - rx["rck_delay_max"] - rx["rck_width_max"]
    hold, setup, divider = margin_terms(rx, t_short, rck_low_short)
    win = hold_race(rx, t_short)
    # the review's alternative: trips at the residual's limit in every sign pattern (reported, not the margin)
    t_det_limit, _ = shortest_decision(blocks, walks, RACE_LIMIT_R, lat, onset)
    t_short_limit = shortest(t_det_limit, tx["symbol_jitter_pp"])
    margin_limit = min(*margin_terms(rx, t_short_limit, t_short_limit + rx["rck_delay_min"] - rx["rck_delay_max"]
                                     - rx["rck_width_max"]), hold_race(rx, t_short_limit))
    slack = ivs - tx["symbol_jitter_pp"] + rx["rck_delay_min"] - rx["rck_delay_max"] \
        + rx.get("rdat_settle_min", rx["rdat_settle"]) - rx["des_hold"]
    bundle = {}
    if neighbours:
        bundle["fext"] = with_neighbours(blocks, r_max, "fext", "shielded", wire_skew, race=True)
        bundle["fext_dense"] = with_neighbours(blocks, r_max, "fext", "dense", wire_skew)
        bundle["next"] = with_neighbours(blocks, r_max, "next", "shielded", wire_skew)
        bundle["nrz"] = {layout: code_against_nrz(blocks, "fext", layout) for layout in LAYOUTS}
    return dict(
        bundle=bundle, eye_height=eye(walks), hold=hold, setup=setup, divider=divider, hold_race=win, race=race,
        race_skew=wire_skew, race_switched=race_switched, race_limit=race_limit, race_limit_r=RACE_LIMIT_R,
        timing_margin=min(hold, setup, divider, win), t_det_min=t_det, t_short=t_short, eye_closed=closed,
        raw_offset_sigma=float(np.std(trips["raw"])), raw_offset_mean=float(np.mean(trips["raw"])),
        raw_offset_cal_sigma=float(np.std(trips["cal"][:, offset.MAX_CODE])),
        residual_offset_max=r_max, residual_full_max=float(np.max(np.abs(res["full"]))),
        residual_half_max=float(np.max(np.abs(res["half"]))),
        residual_offset_max_first=float(np.max(np.abs(res["worst"][:first]))), first_samples=first,
        cal_code_max=int(np.max(np.abs(cal["codes"]))),
        timing_margin_limit=margin_limit, t_det_min_limit=t_det_limit, cal_cycles=cal["cycles"], cal_time=cal["cycles"] / CAL_CLOCK,
        cal_flagged=int(sum(bool(f) for f in cal["flags"])), isi_span=span,
        t_settle=t_settle, latency=lat, samples=len(seeds), walks=walks, slack=slack, rx=rx)


# ---- plots ------------------------------------------------------------------------------------------

def plot_eye(result, path, corner, run=None):
    """Statistical eye: density of the three RX pads over every enumerated history, folded on two UI about the
    sampling phase that the eye height chose."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    offsets = np.arange(-UI, UI, DT)
    xs, ys = [], []
    for w in result["walks"]:
        phase = measure.eye_height(w["t"], w["ra"], w["rb"], w["rc"], w["times"][w["first"]:w["last"]],
                                   w["states"][w["first"]:w["last"]], UI, latency_span=(0.0, 3 * UI))["phase"]
        for tk in w["times"][w["first"]:w["last"]]:
            for x in (w["ra"], w["rb"], w["rc"]):
                xs.append(offsets)
                ys.append(np.interp(tk + phase + offsets, w["t"], x))
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    ax.hist2d(np.concatenate(xs) * 1e12, np.concatenate(ys) * 1e3, bins=(len(offsets) // 2, 150), cmap="Blues",
              cmin=1)
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the sampling phase (ps)")
    ax.set_ylabel("comparator inputs (mV)")
    ax.set_title(f"TORIL model at {corner}: every {result['isi_span'] + 1}-bit history on A, B, C; "
                 f"eye {result['eye_height'] * 1e3:.1f} mV", fontsize=8)
    fig.tight_layout()
    if run:
        fig.text(0.005, 0.005, run, fontsize=5, color="0.4")
    fig.savefig(path)
    plt.close(fig)


def plot_bathtub(result, path, corner, run=None):
    """Bathtub of the sampling edge's place after this crossing's rck rise: left, the latch's setup after rdat
    settles (one crossing: a wall); right, the next rdat change less the latch's hold (two crossings)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rx = result["rx"]
    x = np.arange(0.0, 130e-12, 0.25e-12)
    ber = bathtub(result["slack"], x)
    wall = rx["rdat_settle"] + rx["des_setup"]
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    ax.semilogy(x * 1e12, np.where(x < wall, 1.0, np.maximum(ber, 1e-30)), "C0",
                label="estimated error rate (model)")
    ax.axvspan(rx["sample_after_rck_min"] * 1e12, rx["sample_after_rck_max"] * 1e12, color="C2", alpha=0.3,
               label="sampling edges (blocks)")
    ax.axhline(1e-12, color="k", lw=0.6, ls=":")
    ax.set_ylim(1e-20, 2)
    ax.set_xlabel("sampling edge after rck rises (ps)")
    ax.set_ylabel("error rate (model)")
    ax.set_title(f"TORIL model bathtub at {corner}: timing margin {result['timing_margin'] * 1e12:.1f} ps "
                 f"({result['timing_margin'] / UI:.3f} UI)", fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    if run:
        fig.text(0.005, 0.005, run, fontsize=5, color="0.4")
    fig.savefig(path)
    plt.close(fig)


def plot_code_vs_nrz(nrz, path, corner, run=None):
    """Bars of the crosstalk on each comparator difference from one neighbour sending the three-phase code and
    the same wires as three NRZ lines (code_against_nrz), one panel a layout."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(nrz), figsize=(5.6, 2.8), dpi=100)
    x = np.arange(3)
    for ax, (layout, values) in zip(np.atleast_1d(axes), nrz.items()):
        ax.bar(x - 0.2, np.asarray(values["code"]) * 1e3, 0.4, label="three-phase code", color="C0")
        ax.bar(x + 0.2, np.asarray(values["nrz"]) * 1e3, 0.4, label="three NRZ lines", color="C1")
        ax.set_xticks(x, ["A-B", "B-C", "C-A"])
        ax.set_title(f"FEXT, {layout}", fontsize=8)
        ax.set_ylabel("crosstalk, worst bits (mV)", fontsize=8)
        ax.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].legend(fontsize=7)
    fig.suptitle(f"TORIL model at {corner}: one neighbour's crosstalk on the victim's comparator inputs", fontsize=8)
    fig.tight_layout()
    if run:
        fig.text(0.005, 0.005, run, fontsize=5, color="0.4")
    fig.savefig(path)
    plt.close(fig)
