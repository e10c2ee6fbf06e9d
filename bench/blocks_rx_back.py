# ======================================================================================================
# blocks_rx_back.py: the receiver's back end and the divider's need
# ======================================================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import measure as wm  # noqa: E402
from blocks_common import COMPARATORS, IIN_RX, UI, WIRE, WRITE, deck, on_grid, ran_to, read_waves  # noqa: E402

# ---- wta, tdd, sdly, div x3 and des on comparator-like edges ----------------------------------------
RX_T0 = 100e-12               # first transition (150 ps gave the same figures to 0.002 ps, 3 % more time points)
RX_EDGE = 10e-12              # comparator output ramps (cmp's output inverter into the wta's gates)
RX_SKEW = 5e-12               # the two deciding comparators apart, either one late
RX_TMAX = 1e-12               # 0.5 ps: within 0.15 ps, 1.7 times the cost
RX_RST_END = 50e-12           # rx_rst released > 100 ps before the first rckd edge (30 ps needed, doc/notes/055)
RX_OPTIONS = "klu method=gear maxord=2 rshunt=1e10"   # KLU gives the same figures as Sparse (to 1e-17 s)
# 14 transitions (cw = +1), the later comparator alternating. Each of the six kinds comes with either comparator
# late and rdat changes six times (the shortest walk with all twelve).
RX_MOVES = (1, 1, 1, -1, -1, -1, -1, 1, -1, -1, 1, -1, -1, 1)


def rx_stimulus(moves, t0, ui, edge, skew):
    """Comparator outputs (0/1 PWL corners) for a walk of states from A, and each transition's time of the
    later deciding comparator at half swing. In state W: c(W above next) = 1, c(prev above W) = 0, the third
    (the two low wires) keeps its level."""
    level = {"cab": 1, "cbc": 0, "cca": 0}
    points = {c: [(0.0, level[c])] for c in COMPARATORS}
    state, decide, states = 0, [], []
    for k, mv in enumerate(moves):
        new = (state + mv) % 3
        want = {COMPARATORS[new]: 1, COMPARATORS[(new - 1) % 3]: 0}
        changes = [c for c, v in want.items() if level[c] != v]
        if not changes:
            raise ValueError(f"transition {k} changes no comparator")
        changes.sort(key=lambda c: c == COMPARATORS[new])        # the falling one first
        if k % 2:
            changes.reverse()
        tk = t0 + k * ui
        for j, c in enumerate(changes):
            ts = tk + j * skew
            points[c] += [(ts, level[c]), (ts + edge, want[c])]
            level[c] = want[c]
        decide.append(tk + (len(changes) - 1) * skew + edge / 2)
        states.append(new)
        state = new
    return points, np.array(decide), states


def rx_back_body(points):
    lines = ["vdd vdd 0 {vdd}", f"iin vdd iin {IIN_RX:g}", "Cwi iin 0 " + WIRE,
             "xbias vdd 0 iin cbias dbias vcal bias_rx", "vhold hold 0 0", "Cwhold hold 0 " + WIRE,
             f"vrst rst 0 pwl(0 {{vdd}} {RX_RST_END*1e12:.3f}p {{vdd}} {RX_RST_END*1e12+5:.3f}p 0)",
             "Cwrst rst 0 " + WIRE]
    for c, pts in points.items():
        lines.append(f"v{c} {c} 0 pwl(" + " ".join(f"{t*1e12:.4f}p {{{v}*vdd}}" for t, v in pts) + ")")
        lines.append(f"Cw{c} {c} 0 {WIRE}")
    lines += ["xwta  vdd 0 cab cbc cca hold wa wb wc wta",
              "xtdd  vdd 0 wa wb wc dbias cw ccw rck rdat tdd",
              "xsdly vdd 0 rck dbias rckd sdly",
              "xdiv1 vdd 0 rckd rst ck6g4r ck6g4rb div",
              "xdiv2 vdd 0 ck6g4r rst ck3g2r ck3g2rb div",
              "xdiv3 vdd 0 ck3g2r rst ck1g6r ck1g6rb div",
              "xdes  vdd 0 rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6 des"]
    # the word's loads, the RTL's flops
    lines += [f"Cq{i} q{i} 0 {{1f*cfac}}" for i in range(8)] + ["Crk rck1g6 0 {2f*cfac}"]
    return lines


RX_VECS = ["cab", "cbc", "cca", "wa", "wb", "wc", "rck", "cw", "ccw", "rdat", "rckd", "ck6g4r"]
# tdd's hold chain, read by hold_needs (its nets fX, the hold copies wwX, the buffered winners wXi and their
# inverses wXn, the gate of fX's pull-up)
HOLD_VECS = [f"{n}{x}" for n in ("f", "ww") for x in "abc"] + [f"w{x}{s}" for s in ("i", "n") for x in "abc"]
HOLD_LEVEL = 0.9              # a hold node counts as charged here, its hold then as after a long win


def rx_back_figures(t, w, half, decide, states, moves, ui):
    """Per transition k (the later deciding comparator at half swing at decide[k]): the new winner's rise,
    rck's pulse, rdat's change, the next ck6g4r edge. Raises on a missing or extra pulse, two winners, a
    wrong rdat."""
    winners = ["wa", "wb", "wc"]
    up = {n: wm.crossings(t, w[n], half, "rise") for n in winners + ["rck"]}
    rck_fall = wm.crossings(t, w["rck"], half, "fall")
    rdat_x = wm.crossings(t, w["rdat"], half, "both")
    ck = wm.crossings(t, w["ck6g4r"], half, "both")
    wta, rck_d, width, settle, sample = [], [], [], [], []
    rdat = None
    for k, td in enumerate(decide):
        win = up[winners[states[k]]]
        win = win[(win > td - ui / 4) & (win < td + ui / 2)]
        r = up["rck"][(up["rck"] > td) & (up["rck"] < td + ui)]
        if len(win) != 1 or len(r) != 1:
            raise RuntimeError(f"rx_back transition {k}: {len(win)} winner rises, {len(r)} rck pulses")
        f = rck_fall[rck_fall > r[0]]
        if not len(f) or f[0] > r[0] + ui:
            raise RuntimeError(f"rx_back transition {k}: rck does not fall within a UI")
        wta.append(win[0] - td)
        rck_d.append(r[0] - td)
        width.append(f[0] - r[0])
        new = 1 if moves[k] > 0 else 0
        level = wm.sample(t, w["rdat"], [min(r[0] + ui * 0.9, t[-1])])[0] > half
        if level != bool(new):
            raise RuntimeError(f"rx_back transition {k}: rdat {int(level)} after a {'cw' if new else 'ccw'} pulse")
        if rdat is not None and new != rdat:
            x = rdat_x[(rdat_x > r[0] - ui / 4) & (rdat_x < r[0] + ui)]
            if len(x) != 1:
                raise RuntimeError(f"rx_back transition {k}: rdat crosses {len(x)} times")
            settle.append(x[0] - r[0])
        rdat = new
        e = ck[ck > r[0]]
        if not len(e) or e[0] > r[0] + ui:
            raise RuntimeError(f"rx_back transition {k}: no ck6g4r edge within a UI of rck")
        sample.append(e[0] - r[0])
    two = ((w["wa"] > half).astype(int) + (w["wb"] > half) + (w["wc"] > half)) > 1
    if np.any(two[t > decide[0] - ui / 2]):
        raise RuntimeError("rx_back: two winners at once")
    if not settle:
        raise RuntimeError("rx_back: rdat never changed")
    # the sampling edge after rdat of the same transition, as the lane bench takes it (bench/lane.py _sampling)
    m = t > decide[0] - ui / 4
    after = wm.settle_delay(t[m], w["ck6g4r"][m], half, w["rdat"][m], half, max_lookback=ui, ref_direction="both",
                            sig_direction="both")
    return {"sample_after_rdat_min": after["min"], "sample_after_rdat_max": after["max"],
            "wta_set": max(wta), "wta_set_min": min(wta),
            "rck_delay": float(np.mean(rck_d)), "rck_delay_min": min(rck_d), "rck_delay_max": max(rck_d),
            "rck_width": float(np.mean(width)), "rck_width_min": min(width), "rck_width_max": max(width),
            "rdat_settle": max(settle), "rdat_settle_min": min(settle),
            "sample_after_rck_min": min(sample), "sample_after_rck_max": max(sample)}


def hold_needs(t, w, vdd, decide, states, ui):
    """The old winner's hold race (design review R14), per transition k (decide[k]: the later deciding
    comparator at half swing; X the winner before, Y the new one, Z the next): from w's wa wb wc (wta's outputs),
    fa fb fc (tdd's hold nodes), wai wbi wci (tdd's buffered winners) and wwa wwb wwc (the hold copies), each
    need the shortest decision interval of Y's win (s) at which the hold still works:
      charge: Y's hold node must reach HOLD_LEVEL of vdd before Y loses as its pull-up sees it, wYn rising (its
              hold then covers Z's term as after a long win): interval - (wYn rises - fY through HOLD_LEVEL);
              where fY never gets there within two UI, the need is taken as interval + 2 UI;
      stale:  X's hold copy must fall before Z's buffered input rises (Z != X), or the term Z.WWx fires the
              other direction: interval - (wZi rises - wwX falls).
    Returns {win_need (the larger), win_need_charge, win_need_stale, hold_max, hold_min (wX falling to wwX
    falling), hold_charge_max (wY rising to fY at HOLD_LEVEL)}. Raises RuntimeError where an edge is missing."""
    half, names = vdd / 2, "abc"
    rise = {x: wm.crossings(t, w["w" + x], half, "rise") for x in names}
    lost = {x: wm.crossings(t, w[f"w{x}n"], half, "rise") for x in names}
    fall = {x: wm.crossings(t, w["w" + x], half, "fall") for x in names}
    ww_fall = {x: wm.crossings(t, w["ww" + x], half, "fall") for x in names}
    wi_rise = {x: wm.crossings(t, w[f"w{x}i"], half, "rise") for x in names}
    f_up = {x: wm.crossings(t, w["f" + x], HOLD_LEVEL * vdd, "rise") for x in names}

    def one(edges, lo, hi, what, k):
        e = edges[(edges > lo) & (edges < hi)]
        if len(e) != 1:
            raise RuntimeError(f"hold transition {k}: {len(e)} {what} edges")
        return float(e[0])
    charge, stale, hold, to_level = [], [], [], []
    for k, td in enumerate(decide):
        x, y = names[states[k - 1] if k else 0], names[states[k]]
        xf = one(fall[x], td - ui / 2, td + ui / 2, f"w{x} falling", k)
        yr = one(rise[y], td - ui / 2, td + ui / 2, f"w{y} rising", k)
        wwf = ww_fall[x][ww_fall[x] > xf]
        if not len(wwf):
            raise RuntimeError(f"hold transition {k}: ww{x} never falls after w{x}")
        hold.append(wwf[0] - xf)
        level = f_up[y][(f_up[y] > yr - ui / 4) & (f_up[y] < yr + 2 * ui)]
        if len(level):
            to_level.append(level[0] - yr)
        if k + 1 >= len(decide):
            continue
        interval = decide[k + 1] - td
        yf = one(fall[y], decide[k + 1] - ui / 2, decide[k + 1] + ui / 2, f"w{y} falling", k + 1)
        yn = one(lost[y], yf - ui / 4, yf + ui / 2, f"w{y}n rising", k + 1)
        charge.append(interval - (yn - level[0]) if len(level) else interval + 2 * ui)
        z = names[states[k + 1]]
        if z != x:
            zi = one(wi_rise[z], decide[k + 1] - ui / 4, decide[k + 1] + ui, f"w{z}i rising", k + 1)
            stale.append(interval - (zi - wwf[0]))
    if not charge or not stale:
        raise RuntimeError("hold: no transition gives a charge and a stale need")
    return {"win_need": max(max(charge), max(stale)), "win_need_charge": max(charge),
            "win_need_stale": max(stale), "hold_max": max(hold), "hold_min": min(hold),
            "hold_charge_max": max(to_level) if len(to_level) == len(decide) else 2 * ui}


def rx_back(run, vdd):
    points, decide, states = rx_stimulus(RX_MOVES, RX_T0, UI, RX_EDGE, RX_SKEW)
    stop = on_grid(decide[-1] + 2 * UI)
    vecs = [f"v({v})" for v in RX_VECS] + [f"v(xtdd.{v})" for v in HOLD_VECS]
    ctl = ["save " + " ".join(vecs), f"tran 0.25p {stop*1e12:.2f}p 0 {RX_TMAX*1e12:g}p", *WRITE,
           "linearize", "wrdata rx.txt " + " ".join(vecs)]
    run("rx_back", deck("receiver back end on comparator-like edges", rx_back_body(points), ctl,
                        options=RX_OPTIONS))
    t, w = read_waves(run.folder / "rx_back" / "rx.txt", RX_VECS + HOLD_VECS)
    ran_to(t, stop, "rx_back")
    res = rx_back_figures(t, w, vdd / 2, decide, states, RX_MOVES, UI)
    res.update(hold_needs(t, w, vdd, decide, states, UI))
    return res


# ---- the first divider's low-time need --------------------------------------------------------------
# rck pulses of shrinking width through sdly, widths at half swing with 5 ps ramps. 21 ps is the nominal (rck
# 15.7-21.7 ps wide, the need 6.1-10.2 ps over tt, ss_hot, ss_cold and ff_hot), so a need above 16 ps reads as 21 ps.
DIV_WIDTHS = tuple(w * 1e-12 for w in (*range(6, 17), 21))
DIV_T0 = 100e-12
DIV_RST_END = 60e-12
DIV_PERIODS = 9
DIV_CHECK_FROM = 3            # pulses before the count window
DIV_CLKQ_TOL = 2e-12          # a clock-to-q further from the widest case's shows half-charged dynamic nodes
DIV_OPTIONS = "klu method=gear maxord=2 rshunt=1e9"     # KLU gives the same figures as Sparse


def div_low_body(ks):
    """The first divider behind sdly, one copy a width DIV_WIDTHS[k] for k in ks."""
    lines = ["vdd vdd 0 {vdd}", f"vrst rst 0 pwl(0 {{vdd}} {DIV_RST_END*1e12:.1f}p {{vdd}} "
                                f"{DIV_RST_END*1e12+5:.1f}p 0)", "Cwrst rst 0 " + WIRE]
    for k in ks:
        flat = DIV_WIDTHS[k] - 5e-12
        lines += [f"vr{k} r{k} 0 pulse(0 {{vdd}} {DIV_T0*1e12:.3f}p 5p 5p {flat*1e12:.3f}p {UI*1e12:.4f}p)",
                  f"Cwr{k} r{k} 0 {WIRE}",
                  f"xs{k} vdd 0 r{k} 0 ck{k} sdly",
                  f"xd{k} vdd 0 ck{k} rst q{k} qb{k} div",
                  # the next divider's clock pin and des's clock buffer (as bench/div_char.sp)
                  f"Nlp{k} ql{k} q{k} vdd vdd pmos_lvt nfin=10", f"Nln{k} ql{k} q{k} 0 0 nmos_lvt nfin=10",
                  f"Cwl{k} ql{k} 0 {WIRE}"]
    return lines


def div_case(t, ck, q, vdd, t_from):
    """(rckd low time at the pin, clock-to-q rise, clock-to-q fall, toggles on every edge and full swing)."""
    half = vdd / 2
    m = t >= t_from
    rises = wm.crossings(t[m], ck[m], half, "rise")
    falls = wm.crossings(t[m], ck[m], half, "fall")
    if len(rises) < 3 or len(falls) < 3:      # the pulse did not get through sdly
        return (float("nan"), float("nan"), float("nan"), False)
    lows = [r - falls[falls < r][-1] for r in rises if np.any(falls < r)]
    qx = wm.crossings(t[m], q[m], half, "both")
    ok = len(qx) == len(rises)
    qr, qf = [], []
    for r in rises[:-1]:
        nxt = qx[(qx > r) & (qx < r + UI)]
        if len(nxt) != 1:
            ok = False
            continue
        (qr if wm.sample(t, q, [nxt[0] + 1e-12])[0] > half else qf).append(nxt[0] - r)
    ok = ok and np.min(q[m]) < 0.1 * vdd and np.max(q[m]) > 0.9 * vdd and len(qr) > 0 and len(qf) > 0
    return (float(np.mean(lows)), float(np.mean(qr)) if qr else np.nan, float(np.mean(qf)) if qf else np.nan,
            bool(ok))


def div_good(case, nominal, tol):
    """A case is good when it toggles cleanly with both clock-to-q within tol of the nominal's."""
    return bool(case[3] and abs(case[1] - nominal[1]) <= tol and abs(case[2] - nominal[2]) <= tol)


def div_search(measure, tol, n=len(DIV_WIDTHS)):
    """Bisection for the first divider's need over the widths 0..n-2 (n-1 is the nominal): measure(ks) runs the
    widths of the indices ks and returns {k: case}. The first run takes the nominal and the middle width. The
    need is the low time of the narrowest good width, the bracket starting below the narrowest (taken as bad,
    not run) and at the nominal (good). Returns (need, {k: case} of every width run). Raises ValueError where the
    nominal is not clean or the narrowest width run is good (the need lies below the widths)."""
    lo, hi = -1, n - 1
    mid = (lo + hi) // 2
    cases = dict(measure([mid, hi]))
    nominal = cases.get(hi)
    if nominal is None or not nominal[3]:
        raise ValueError("the widest case does not toggle cleanly")
    while True:
        if div_good(cases[mid], nominal, tol):
            hi = mid
        else:
            lo = mid
        if hi - lo <= 1:
            break
        mid = (lo + hi) // 2
        cases.update(measure([mid]))
    if hi == 0:
        raise ValueError("the narrowest case passes: the need lies below the cases")
    return cases[hi][0], cases


def div_low(run, vdd):
    stop = on_grid(DIV_T0 + DIV_PERIODS * UI)
    runs = []

    def measure(ks):
        name = f"div_low_{len(runs) + 1}"
        vecs = [f"v(ck{k}) v(q{k})" for k in ks]
        ctl = ["save " + " ".join(vecs), f"tran 0.25p {stop*1e12:.2f}p 0 1p", *WRITE, "linearize",
               "wrdata div.txt " + " ".join(vecs)]
        run(name, deck("first divider on shrinking rckd low times", div_low_body(ks), ctl, options=DIV_OPTIONS))
        run.cpu["div_low"] = run.cpu.get("div_low", 0.0) + run.cpu.pop(name)
        runs.append(name)
        t, w = read_waves(run.folder / name / "div.txt", [x for k in ks for x in (f"ck{k}", f"q{k}")])
        ran_to(t, stop, name)
        return {k: div_case(t, w[f"ck{k}"], w[f"q{k}"], vdd, DIV_T0 + DIV_CHECK_FROM * UI) for k in ks}
    need, cases = div_search(measure, DIV_CLKQ_TOL)
    # (width, low time, clk-q rise, fall, clean) of each width run, narrow to wide
    return need, [(DIV_WIDTHS[k], *cases[k]) for k in sorted(cases)]
