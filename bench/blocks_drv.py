# ======================================================================================================
# blocks_drv.py: the driver's Norton currents, output admittance and pulse shapes
# ======================================================================================================
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import measure as wm, offset, prbs, txbench  # noqa: E402
from blocks_common import UI, WIRE, WRITE, deck, on_grid, ran_to, read_waves  # noqa: E402

IIN_TX = 25e-6                # bias_tx's input current

# ---- Norton currents and output admittance (drv_ac) -------------------------------------------------
# c_out is read at the symbol rate's fundamental and the whole admittance is kept as the table y_out. The low
# wire's is not a capacitance below a few GHz (the CM loop's sinks answer the pad's voltage late, negative below
# about 0.3-2 GHz).
COUT_FREQ = 6.4e9
YOUT_FROM, YOUT_TO, YOUT_POINTS = 1e8, 2e10, 4


def drv_ac_body():
    """State A. xd1 drives the channel and term (the pads' operating levels and currents); xd2 and xd3 have their
    pads held at xd1's pad levels (VCVS from pa, pb, pc: one operating point for all three), AC on the high pad
    (xd2) or a low pad (xd3)."""
    lines = ["vdd vdd 0 {vdd}", "vsa sa 0 {vdd}", "vsb sb 0 0", "vsc sc 0 0",
             "Cwsa sa 0 " + WIRE, "Cwsb sb 0 " + WIRE, "Cwsc sc 0 " + WIRE]
    for k, pads in ((1, "ta tb tc"), (2, "ha hb hc"), (3, "la lb lc")):
        lines += [f"i{k} vdd iin{k} {IIN_TX:g}", f"Cwi{k} iin{k} 0 {WIRE}",
                  f"xb{k} vdd 0 iin{k} nb{k} pb{k} bias_tx", f"xd{k} vdd 0 sa sb sc nb{k} pb{k} {pads} drv"]
    lines += ["vma ta pa 0", "vmb tb pb 0", "vmc tc pc 0", "xch pa pb pc ra rb rc chan",
              "xterm vdd 0 ra rb rc rs term",
              "Eha eha 0 pa 0 1", "vha ha eha dc 0 ac 1", "Ehb hb 0 pb 0 1", "Ehc hc 0 pc 0 1",
              "Ela la 0 pa 0 1", "Elb elb 0 pb 0 1", "vlb lb elb dc 0 ac 1", "Elc lc 0 pc 0 1"]
    return lines


# one operating point, the AC analysis's kept by keepopinfo (plot op1), where the pad levels and currents are read
DRV_AC_OPTIONS = "method=gear maxord=2 rshunt=1e9 keepopinfo"


def drv_ac(run):
    ctl = [f"ac dec {YOUT_POINTS} {YOUT_FROM:g} {YOUT_TO:g}", "let f = real(frequency)",
           # admittance into the pad (the source's current is counted from + through it)
           "let gh = -real(i(vha))", "let ch = -imag(i(vha))/(2*pi*f)",
           "let gl = -real(i(vlb))", "let cl = -imag(i(vlb))/(2*pi*f)", *WRITE, "wrdata yout.txt gh ch gl cl",
           "setplot op1", "let va = v(pa)", "let vb = v(pb)", "let vc = v(pc)", "let ia = i(vma)",
           "let ib = i(vmb)", "let ic = i(vmc)", "echo \"pads $&va $&vb $&vc $&ia $&ib $&ic\""]
    log = run("drv_ac", deck("driver Norton currents and output admittance", drv_ac_body(), ctl,
                             options=DRV_AC_OPTIONS).replace(
        ".include cells.spice", f".include cells.spice\n.include {ROOT}/model/channel.sp"))
    m = re.search(r"^pads ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$",
                  log, re.M)
    if not m:
        raise RuntimeError("drv_ac: the pad levels were not printed")
    va, vb, vc, ia, ib, ic = (float(x) for x in m.groups())
    f, y = read_waves(run.folder / "drv_ac" / "yout.txt", ["gh", "ch", "gl", "cl"])
    return drv_ac_figures(va, vb, vc, ia, ib, ic, f, y)


def drv_ac_figures(va, vb, vc, ia, ib, ic, f, y):
    """Norton currents and pad levels of state A; output admittance of the high and a low wire (G, C = Im/w)
    over frequency, and C at COUT_FREQ (log-interpolated)."""
    if f.size < 2 * YOUT_POINTS or not np.all(np.diff(f) > 0) or not f[0] < COUT_FREQ < f[-1]:
        raise RuntimeError(f"drv_ac: {f.size} frequencies in the admittance table")
    ch = float(np.interp(np.log(COUT_FREQ), np.log(f), y["ch"]))
    cl = float(np.interp(np.log(COUT_FREQ), np.log(f), y["cl"]))
    if not (1e-3 < ia < 4e-3 and -2e-3 < ib < 0 and -2e-3 < ic < 0 and 0 < ch < 1e-12 and 0 < cl < 1e-12):
        raise RuntimeError(f"drv_ac: figures out of range: {ia, ib, ic} A, {ch, cl} F")
    return {"i_high": ia, "i_low": (ib + ic) / 2, "i_low_b": ib, "i_low_c": ic, "v_pad_high": va,
            "v_pad_low": (vb + vc) / 2, "c_out": (ch + cl) / 2, "c_out_high": ch, "c_out_low": cl,
            "y_out": {"f": list(f), "g_high": list(y["gh"]), "c_high": list(y["ch"]), "g_low": list(y["gl"]),
                      "c_low": list(y["cl"])}}


# ---- pulse shapes through the transmitter (drv) -----------------------------------------------------
# bench clocks and data as the lane bench makes them (toril/txbench.py)
TX_WORDS = 5                  # 40 bits of PRBS7
# The lane deck's options and step (bench/lane.py, doc/notes/076). Against default tolerances and 1 ps the delay
# moved by 0.4 ps and the duty error by 0.15 ps, at half the cost (doc/notes/102).
DRV_OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3 rshunt=1e9"
DRV_TMAX = 2.25e-12
SHAPE_PRE = 20e-12            # the shapes' time axis starts this long before the enc output's crossing
SHAPE_STEP = 0.5e-12
SHAPE_POST = 20e-12           # past a UI, as the same wire moves again a UI and a delay (>= 35 ps) later
# The clocks, the data and tx_rst's release all come this much earlier than the lane's, whose bench clocks start
# at txbench.T0 = 200 ps with nothing moving before them (the same waves, 180 ps of held operating point fewer).
DRV_LEAD_CUT = 180e-12
DRV_T0 = txbench.T0 - DRV_LEAD_CUT
DRV_RST_END = txbench.TX_RST_END - DRV_LEAD_CUT


def drv_tx_body(bits, vpad):
    d = " ".join(f"d{i}" for i in range(8))
    lines = ["vdd vdd 0 {vdd}"]
    lines += txbench.clock_sources("vdd", wire=True, t0=DRV_T0)
    lines += txbench.data_sources(bits, "vdd", t0=DRV_T0)
    lines += [f"vrst rst 0 pwl(0 {{vdd}} {DRV_RST_END*1e12:.1f}p {{vdd}} {DRV_RST_END*1e12+10:.1f}p 0)",
              "Cwrst rst 0 " + WIRE, f"iin vdd iin {IIN_TX:g}", "Cwi iin 0 " + WIRE,
              f"xtx vdd 0 {d} ck1g6i ck3g2i ck6g4i rst iin pa pb pc tx"]
    # pads held at the common level of the loaded network (the TX loop's own operating point)
    lines += [f"vpa pa 0 {vpad:.6g}", f"vpb pb 0 {vpad:.6g}", f"vpc pc 0 {vpad:.6g}"]
    return lines


TX_VECS = ["xtx.sa", "xtx.sb", "xtx.sc", "xtx.ck6g4"]
TX_CURRENTS = ["vpa", "vpb", "vpc"]


def tx_events(t, s, half):
    """Encoder output crossings: [(time, wire, +1 rise / -1 fall)] in time order."""
    ev = []
    for j, v in enumerate(s):
        ev += [(x, j, 1) for x in wm.crossings(t, v, half, "rise")]
        ev += [(x, j, -1) for x in wm.crossings(t, v, half, "fall")]
    return sorted(ev)


def symbols(events, ui):
    """Pair each rising crossing with the falling one of the same symbol (within ui/2): [(t_rise, wire_rise,
    t_fall, wire_fall)]. Raises on an unpaired crossing or a wire that rises and falls in one symbol."""
    rises = [e for e in events if e[2] > 0]
    falls = [e for e in events if e[2] < 0]
    if len(rises) != len(falls):
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling encoder outputs")
    out = []
    for r, f in zip(rises, falls):
        if abs(r[0] - f[0]) > ui / 2 or r[1] == f[1]:
            raise ValueError(f"encoder crossings at {r[0]*1e12:.1f} and {f[0]*1e12:.1f} ps are not one symbol")
        out.append((r[0], r[1], f[0], f[1]))
    return out


def shapes(t, cur, syms, levels, grid, ui):
    """Mean normalised pad current after each rising (0 -> 1) and falling (1 -> 0) encoder output, on grid (s,
    from the crossing); the 50 % delays; the 50 % crossing times of the rising and the falling wire a symbol."""
    rise, fall, d_r, d_f, t50 = [], [], [], [], []
    for tr, wr, tf, wf in syms:
        lo, hi = levels[wr]
        nr = (np.interp(tr + grid, t, cur[wr]) - lo) / (hi - lo)
        lo, hi = levels[wf]
        nf = (np.interp(tf + grid, t, cur[wf]) - lo) / (hi - lo)
        after = grid >= 0
        xr = wm.crossings(grid[after], nr[after], 0.5, "rise")
        xf = wm.crossings(grid[after], nf[after], 0.5, "fall")
        if len(xr) < 1 or len(xf) < 1:
            raise ValueError(f"the pad currents of the symbol at {tr*1e12:.1f} ps do not cross 50 %")
        rise.append(nr)
        fall.append(nf)
        d_r.append(xr[0])
        d_f.append(xf[0])
        t50.append(((tr + xr[0]) + (tf + xf[0])) / 2)
    # The steps start settled. Before the encoder's crossing the driver has not moved, and the waveform there shows
    # the end of the wire's previous move (a UI earlier, 0.26 of the swing 20 ps before at ss_hot), which the model
    # adds as that move's own step.
    rise, fall = np.mean(rise, axis=0), np.mean(fall, axis=0)
    rise[grid < 0], fall[grid < 0] = 0.0, 1.0
    return rise, fall, np.array(d_r), np.array(d_f), np.array(t50)


def duty_and_jitter(times, even, ui):
    """Symbol times of consecutive symbols; even[k]: symbol k leaves on the clock's rising edge. Returns the
    mean interval from an even symbol minus that from an odd one, and the peak-peak of the times about the
    UI grid after each class's own mean phase is removed."""
    times, even = np.asarray(times, dtype=float), np.asarray(even, dtype=bool)
    if times.size < 4 or not np.all(np.diff(times) > 0):
        raise ValueError("need at least four increasing symbol times")
    if np.any(even[1:] == even[:-1]):
        raise ValueError("symbols must alternate between the two clock edges")
    iv = np.diff(times)
    duty = float(np.mean(iv[even[:-1]]) - np.mean(iv[~even[:-1]]))
    ph = times - ui * np.arange(times.size)
    res = ph.copy()
    res[even] -= np.mean(ph[even])
    res[~even] -= np.mean(ph[~even])
    return duty, float(np.max(res) - np.min(res))


def drv_tx(run, vdd, vpad):
    bits = prbs.prbs7(8 * TX_WORDS)
    stop = on_grid(DRV_T0 + txbench.PH1 + (TX_WORDS + 1.5) * txbench.T1G6)
    vecs = [f"v({v})" for v in TX_VECS] + [f"i({c})" for c in TX_CURRENTS]
    ctl = ["save " + " ".join(vecs), f"tran 0.25p {stop*1e12:.2f}p 0 {DRV_TMAX*1e12:g}p", *WRITE, "linearize",
           "wrdata tx.txt " + " ".join(vecs)]
    text = deck("driver pulse shapes through the transmitter", drv_tx_body(bits, vpad), ctl,
                options=DRV_OPTIONS).replace(
        ".include cells.spice", f".include cells.spice\n.include {ROOT}/spice/tx.sp")
    run("drv", text)
    t, w = read_waves(run.folder / "drv" / "tx.txt", TX_VECS + TX_CURRENTS)
    ran_to(t, stop, "drv")
    return tx_figures(t, w, vdd, vpad)


def two_levels(i):
    """A wire's steady low and high current: the medians of its samples below and above the middle of its range
    (the wire dwells at one of the two between its edges)."""
    i = np.asarray(i, dtype=float)
    mid = (np.max(i) + np.min(i)) / 2
    lo, hi = i[i < mid], i[i > mid]
    if lo.size < i.size / 10 or hi.size < i.size / 10:
        raise ValueError("the wire's current does not dwell at two levels")
    return float(np.median(lo)), float(np.median(hi))


def tx_figures(t, w, vdd, vpad):
    """Shapes, delays, duty error and symbol jitter of the transmitter run."""
    half = vdd / 2
    m = t > DRV_RST_END + 0.1e-9
    ev = tx_events(t[m], [w["xtx.sa"][m], w["xtx.sb"][m], w["xtx.sc"][m]], half)
    syms = symbols(ev, UI)
    if len(syms) < 30:
        raise RuntimeError(f"drv: only {len(syms)} symbols")
    cur = [w[c] for c in TX_CURRENTS]
    levels = [two_levels(c[m]) for c in cur]
    # the shapes' window, a UI after the encoder's crossing (the same wire moves again one UI and a delay later)
    grid = np.arange(-SHAPE_PRE, UI + SHAPE_POST, SHAPE_STEP)
    rise, fall, d_r, d_f, t50 = shapes(t, cur, syms[1:-1], levels, grid, UI)
    ck = wm.crossings(t, w["xtx.ck6g4"], half, "both")
    ck_up = set(wm.crossings(t, w["xtx.ck6g4"], half, "rise"))
    even = []
    for tr, wr, tf, wf in syms[1:-1]:
        ts = (tr + tf) / 2
        before = ck[ck < ts]
        if not len(before) or ts - before[-1] > UI:
            raise RuntimeError(f"drv: no ck6g4 edge within a UI before the symbol at {ts*1e12:.1f} ps")
        even.append(before[-1] in ck_up)
    duty, pp = duty_and_jitter(t50, even, UI)
    enc_t = np.array([(tr + tf) / 2 for tr, wr, tf, wf in syms[1:-1]])
    duty_enc, pp_enc = duty_and_jitter(enc_t, even, UI)
    return {"t": list(grid), "rise": list(rise), "fall": list(fall),
            "delay": float(np.mean(np.concatenate([d_r, d_f]))), "delay_rise": float(np.mean(d_r)),
            "delay_fall": float(np.mean(d_f)), "delay_spread": float(np.ptp(np.concatenate([d_r, d_f]))),
            "levels_held": levels, "v_pad_held": vpad, "symbols": len(t50)}, {
        "duty_error": duty, "symbol_jitter_pp": pp, "duty_error_enc": duty_enc, "symbol_jitter_pp_enc": pp_enc,
        "symbols": len(t50)}


# ---- termination ------------------------------------------------------------------------------------
# spice/term.sp's own values at the corner, read from the netlist
def term_values(cells, rfac, cfac):
    _, body = offset.subckt(cells, "term")
    vals = {}
    for line in body:
        w = line.split()
        if len(w) < 4 or w[0][0] not in "RrCc" or w[0].lower().startswith("cw"):
            continue
        m = re.fullmatch(r"\{([0-9.]+)([a-z]?)\*(rfac|cfac)\}", w[3].lower())
        if not m:
            raise RuntimeError(f"term: unexpected value {w[3]}")
        v = float(m.group(1)) * {"": 1, "p": 1e-12, "f": 1e-15, "k": 1e3, "n": 1e-9}[m.group(2)]
        vals[w[0].lower()] = v * (rfac if m.group(3) == "rfac" else cfac)
    r = {vals.get("rta"), vals.get("rtb"), vals.get("rtc")}
    if len(r) != 1 or None in r or "rtcm" not in vals or "ctcm" not in vals:
        raise RuntimeError(f"term: the star and common-mode values were not found ({vals})")
    return {"r": r.pop(), "rt": vals["rtcm"], "ct": vals["ctcm"]}
