# ======================================================================================================
# rx_timing.py: the receive timing path under mismatch
# ======================================================================================================
"""Receive timing mismatch run: seeded copies of the receive timing path in one deck."""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from toril import cost, junction, measure as wm, offset, progress, spicerun  # noqa: E402
import blocks  # noqa: E402
from blocks_common import COMPARATORS  # noqa: E402

# ---- bench constants ---------------------------------------------------------------------------------

SAMPLES = 30
SEED_BASE = 5000
CELLS = ("bias_rx", "wta", "tdd", "sdly", "div")
UI = blocks.UI
MOVES = blocks.RX_MOVES
T0, SKEW = blocks.RX_T0, blocks.RX_SKEW
# Each copy's wta is driven by a stand-in of cmp's output stage, its lvt 4-fin inverter and the out net's wire,
# so the wta sees the comparator's own source impedance and edges. Its gate is x, cmp's decision node, as a
# full-swing ramp: in one comparator into a wta at 20 mV overdrive x took 32.8 ps (tt) from 0.46 to 0.2 V, and
# out's 20-80 % edge was 14-17 ps at tt, 28 ps at ss_hot and 11-14 ps at ff_cold (doc/notes/292). The stand-ins
# carry no mismatch: the comparators' own is the offset bench's and the lane's.
EDGE = 30e-12
TMAX = 1e-12                    # as the blocks' rx_back deck (0.5 ps: within 0.15 ps there)
OPTIONS = "klu method=gear maxord=2 rshunt=1e10 reltol=3e-2 abstol=1e-6 vntol=1e-3"    # the lane's
OP_OPTIONS = "rshunt=1e10"      # the operating points: default tolerances, Sparse (KLU failed the nominal copy at tt)
RST_END = blocks.RX_RST_END
WIRE = blocks.WIRE
VECS = ("rck", "wa", "wb", "wc", "rdat", "q", "rckd", *COMPARATORS, *blocks.HOLD_VECS)    # HOLD_VECS: tdd's own nets


# ---- the deck ----------------------------------------------------------------------------------------

def seed(k, c):
    """Copy k's cell c (c in the order of CELLS); the lane bench and the offset bench use other seeds."""
    return SEED_BASE + 10 * k + c


def mismatched_cells(cells, samples):
    """The five cells of each copy, renamed CELL_mK, with copy K's seeds."""
    out = []
    for k in range(samples):
        for c, name in enumerate(CELLS):
            out.append(offset.mismatched_tree(cells, name, f"{name}_m{k}", seed(k, c)))
    return "\n".join(out)


def copy_lines(k, nominal=False, bias_only=False):
    """Copy k: its bias, wta, tdd, sdly, first divider and the stand-in loads, nets suffixed _k; with nominal,
    the cells without mismatch; with bias_only, bias_rx alone."""
    s = f"_{k}"
    m = "" if nominal else f"_m{k}"
    n = {x: x + s for x in ("iin", "cbias", "dbias", "vcal", "wa", "wb", "wc", "cw", "ccw", "rck", "rdat", "rckd",
                            "q", "qb", "lk", "ld")}
    bias = [f"iin{s} vdd {n['iin']} {blocks.IIN_RX:g}", f"Cwi{s} {n['iin']} 0 {WIRE}",
            f"xbias{s} vdd 0 {n['iin']} {n['cbias']} {n['dbias']} {n['vcal']} bias_rx{m}"]
    if bias_only:
        return bias
    drive = []
    for c in COMPARATORS:
        drive += [f"N{c}p{s} {c}{s} x{c} vdd vdd pmos_lvt nfin=4", f"N{c}n{s} {c}{s} x{c} 0 0 nmos_lvt nfin=4",
                  f"Cw{c}{s} {c}{s} 0 {WIRE}"]
    return bias + drive + [
        f"xwta{s} vdd 0 cab{s} cbc{s} cca{s} hold {n['wa']} {n['wb']} {n['wc']} wta{m}",
        f"xtdd{s} vdd 0 {n['wa']} {n['wb']} {n['wc']} {n['dbias']} {n['cw']} {n['ccw']} {n['rck']} {n['rdat']} tdd{m}",
        f"xsdly{s} vdd 0 {n['rck']} {n['dbias']} {n['rckd']} sdly{m}",
        f"xdiv{s} vdd 0 {n['rckd']} rst {n['q']} {n['qb']} div{m}",
        # q: the second divider's clock input and des's clock buffer (bench/tdd_pulse.sp's stand-in)
        f"Nlkp{s} {n['lk']} {n['q']} vdd vdd pmos_slvt nfin=7",
        f"Nlkn{s} {n['lk']} {n['q']} 0 0 nmos_slvt nfin=8",
        f"Clk{s} {n['lk']} 0 {WIRE}",
        # rdat: des's first latch, a 2-fin inverter
        f"Nldp{s} {n['ld']} {n['rdat']} vdd vdd pmos_lvt nfin=2",
        f"Nldn{s} {n['ld']} {n['rdat']} 0 0 nmos_lvt nfin=2",
        f"Cld{s} {n['ld']} 0 {WIRE}"]


def probes(samples):
    out = []
    for k in range(samples):
        for v in VECS:
            out.append(f"v(xtdd_{k}.{v})" if v in blocks.HOLD_VECS else f"v({v}_{k})")
    return out


def deck(samples, points, stop, ic=None, nodeset=None, nominal=False, bias_only=False, copies=None, force=None):
    """The mismatch deck; with ic=None its operating point alone, at the default tolerances (`print all`), else
    the transient at the lane's tolerances from that operating point: every node held by .ic at its value while
    ngspice solves the point, then let go. At the lane's tolerances the point itself is not reliable: bias_rx
    settled with cbias at 1.59 V at ss_cold (abstol 1 uA against its 1.25 uA cells), and the one-shot's loop has
    a second point near mid-rail (doc/notes/223)."""
    body = ["vdd vdd 0 {vdd}", "vhold hold 0 0", f"Cwhold hold 0 {WIRE}",
            f"vrst rst 0 pwl(0 {{vdd}} {RST_END*1e12:.3f}p {{vdd}} {RST_END*1e12+5:.3f}p 0)", f"Cwrst rst 0 {WIRE}"]
    for c, pts in points.items():
        # x is the inverse of the comparator's output
        body.append(f"vx{c} x{c} 0 pwl(" + " ".join(f"{t*1e12:.4f}p {{{1 - v}*vdd}}" for t, v in pts) + ")")
    for k in (range(samples) if copies is None else copies):
        body += copy_lines(k, nominal, bias_only)
    vecs = probes(samples)
    if ic is None:
        body += [f".nodeset v({name})={value:.6g}" for name, value in (nodeset or {}).items()]
        body += [f"Vforce{i} {name} 0 {value:.6g}" for i, (name, value) in enumerate((force or {}).items())]
        options, control = OP_OPTIONS, ["op", "print all"]
    else:
        body += [f".ic v({name})={value:.6g}" for name, value in ic.items()]
        options = OPTIONS
        control = ["save " + " ".join(vecs), f"tran 0.25p {stop*1e12:.2f}p 0 {TMAX*1e12:g}p", *blocks.WRITE,
                   "linearize", "wrdata waves.txt " + " ".join(vecs)]
    return "\n".join([f"* rx_timing: {samples} mismatched copies of the receive timing path (bench/rx_timing.py)",
                      ".include header.spice", ".include cells.spice", f".options {options}",
                      junction.annotate("\n".join(body)), ".control", "set noaskquit", *control, "rusage all",
                      f"echo \"{blocks.DONE}\"", "quit", ".endc", ".end"]) + "\n"


SOURCES = {"vdd", "hold", "rst", "xcab", "xcbc", "xcca"}      # nets a voltage source drives: no .ic


def every_copy(values, copies):
    """Copy 0's node values (its nets NET_0, its instances' nodes xINST_0.NODE) given to each of the copies."""
    out = {}
    for name, value in values.items():
        if not re.match(r"^(x[a-z]+_0\.|[a-z]\w*_0$)", name):
            continue                                # not a node of copy 0 (the deck's end marker)
        for k in copies:
            new = re.sub(r"^(x[a-z]+)_0\.", rf"\g<1>_{k}.", name)
            out[re.sub(r"^([a-z]\w*?)_0$", rf"\g<1>_{k}", new) if new == name else new] = value
    if not out:
        raise RuntimeError("the operating point printed no node of copy 0")
    return out


def node_values(log, copies):
    """Every node voltage of the operating point's `print all` (no source's net, no branch current); each of the
    copies (their numbers) must be there."""
    values = {name: float(v) for name, v in blocks.NODE.findall(log)
              if name.lower() not in SOURCES and name != blocks.DONE.split()[0]}
    missing = [f"rck_{k}" for k in copies if f"rck_{k}" not in values]
    if missing:
        raise RuntimeError("the operating point printed no " + ", ".join(missing[:3]))
    return values


# ---- one copy's figures ------------------------------------------------------------------------------

def decisions(t, w, half, decide):
    """One copy's decision times: for each transition, the later of its comparator outputs (the stand-ins' out
    nets) through half swing, searched from the skew and half a ramp before the stimulus's own decision decide[k]
    to half a UI after it. Raises where a transition has no output edge."""
    edges = np.sort(np.concatenate([wm.crossings(t, w[c], half, "both") for c in COMPARATORS]))
    out = []
    for k, d in enumerate(decide):
        e = edges[(edges > d - SKEW - EDGE / 2) & (edges < d + UI / 2)]
        if not len(e):
            raise RuntimeError(f"transition {k}: no comparator output edge")
        out.append(e.max())
    return np.array(out)


def copy_figures(t, w, half, decide, states):
    """Pulses, errors, holds, the hold race's needs (bench/blocks_rx_back.py hold_needs) and sampling edges of
    one copy (w: its VECS by name)."""
    winners = ("wa", "wb", "wc")
    rise = {n: wm.crossings(t, w[n], half, "rise") for n in winners}
    fall = {n: wm.crossings(t, w[n], half, "fall") for n in winners + ("wwa", "wwb", "wwc")}
    r_up, r_dn = wm.crossings(t, w["rck"], half, "rise"), wm.crossings(t, w["rck"], half, "fall")
    q_x = wm.crossings(t, w["q"], half, "both")
    out = {"width": [], "peak": [], "hold": [], "cover": [], "latency": [], "rck_errors": 0, "rdat_errors": 0,
           "div_errors": 0}
    try:
        out["needs"] = blocks.hold_needs(t, w, 2 * half, decide, states, UI)
    except RuntimeError:
        out["needs"] = None                 # an edge of the hold chain missing: counted as a hold error
    rises = []
    for k, td in enumerate(decide):
        # rck follows its decision by 33 ps (ff_cold) to 73 ps (ss_hot, doubled wires): a window a UI long
        r = r_up[(r_up > td + UI / 4) & (r_up < td + 5 * UI / 4)]
        f = r_dn[r_dn > r[0]] if len(r) == 1 else []
        if len(r) != 1 or not len(f) or f[0] > r[0] + UI:
            out["rck_errors"] += 1
            rises.append(None)
        else:
            rises.append(r[0])
            out["width"].append(f[0] - r[0])
            m = (t >= r[0]) & (t <= f[0])
            out["peak"].append(float(w["rck"][m].max()) if m.any() else half)
            level = wm.sample(t, w["rdat"], [min(r[0] + 0.9 * UI, t[-1])])[0] > half
            if level != (MOVES[k] > 0):
                out["rdat_errors"] += 1
        # the old winner's hold: X (the state before) falls, wwX falls later; the new winner Y rises
        x, y = winners[states[k - 1] if k else 0], winners[states[k]]
        xf = fall[x][(fall[x] > td - UI / 2) & (fall[x] < td + UI / 2)]
        yr = rise[y][(rise[y] > td - UI / 2) & (rise[y] < td + UI / 2)]
        if len(xf) == 1 and len(yr) == 1:
            ww = fall["w" + x][fall["w" + x] > xf[0]]
            if len(ww):
                out["hold"].append(ww[0] - xf[0])
                out["cover"].append(ww[0] - yr[0])
    # the divider: one toggle for each pulse, between the rise of its clock (rckd, after the pulse's fall) and
    # the next. It follows rck's rise by the pulse, sdly and its clock to q, 70-72 ps at ss_hot with doubled
    # wires, which is longer than the shortest interval between two rck rises (doc/notes/290).
    d_up = wm.crossings(t, w["rckd"], half, "rise")
    clocks = []
    for r0 in rises:
        if r0 is None:
            continue
        d = d_up[(d_up > r0) & (d_up < r0 + UI)]
        if len(d) != 1:
            out["div_errors"] += 1
            continue
        clocks.append(d[0])
        out["latency"].append(q_x[q_x > d[0]][0] - r0 if (q_x > d[0]).any() else np.inf)
    for k, d0 in enumerate(clocks):
        nxt = clocks[k + 1] if k + 1 < len(clocks) else d0 + UI
        if np.count_nonzero((q_x > d0) & (q_x <= nxt)) != 1:
            out["div_errors"] += 1
    m = t > decide[0] - UI / 4
    try:
        after = wm.settle_delay(t[m], w["q"][m], half, w["rdat"][m], half, max_lookback=UI, ref_direction="both",
                                sig_direction="both")
        out["sample"] = (after["min"], after["max"])
    except ValueError:
        out["sample"] = None
        out["div_errors"] += 1
    return out


def figures(per_copy, vdd):
    def every(key):
        values = [v for c in per_copy for v in c[key]]
        if not values:
            raise RuntimeError(f"no {key} in any copy")
        return np.array(values)
    widths, peaks, holds, covers = every("width"), every("peak"), every("hold"), every("cover")
    means = np.array([np.mean(c["width"]) for c in per_copy if c["width"]])
    samples = [c["sample"] for c in per_copy if c["sample"]]
    if not samples:
        raise RuntimeError("no sampling edge in any copy")
    needs = [c["needs"] for c in per_copy if c["needs"]]
    mean, sigma = float(np.mean(means)), float(np.std(means, ddof=1)) if len(means) > 1 else 0.0
    out = {"rck_width_min_ps": widths.min() * 1e12, "rck_width_max_ps": widths.max() * 1e12,
            "rck_width_mean_ps": mean * 1e12, "rck_width_sigma_ps": sigma * 1e12,
            "rck_width_lo4_ps": (mean - 4 * sigma) * 1e12, "rck_width_hi4_ps": (mean + 4 * sigma) * 1e12,
            "rck_peak_min_frac": peaks.min() / vdd,
            "hold_min_ps": holds.min() * 1e12, "hold_cover_min_ps": covers.min() * 1e12,
            "div_latency_max_ps": every("latency").max() * 1e12,
            "hold_errors": len(per_copy) - len(needs),
            "sample_after_rdat_min_ps": min(s[0] for s in samples) * 1e12,
            "sample_after_rdat_max_ps": max(s[1] for s in samples) * 1e12,
            "rck_errors": sum(c["rck_errors"] for c in per_copy),
            "rdat_errors": sum(c["rdat_errors"] for c in per_copy),
            "div_errors": sum(c["div_errors"] for c in per_copy),
            "samples": len(per_copy), "transitions": len(MOVES)}
    if needs:                           # with no copy's hold chain whole, hold_errors says so
        out.update({"hold_max_ps": max(n["hold_max"] for n in needs) * 1e12,
                    "win_need_max_ps": max(n["win_need"] for n in needs) * 1e12,
                    "win_need_charge_max_ps": max(n["win_need_charge"] for n in needs) * 1e12,
                    "win_need_stale_max_ps": max(n["win_need_stale"] for n in needs) * 1e12})
    return out


# ---- the run -----------------------------------------------------------------------------------------

def run(folder, header, cells, vdd, samples=SAMPLES):
    points, decide, states = blocks.rx_stimulus(MOVES, T0, UI, EDGE, SKEW)
    stop = blocks.on_grid(decide[-1] + 2 * UI)
    progress.phase(f"{samples} copies, {len(MOVES)} transitions, {stop*1e12:.0f} ps of transient in one deck")
    files = {"cells.spice": cells + "\n" + mismatched_cells(cells, samples)}
    base = Path(folder)
    # the operating point of one copy's bias_rx without mismatch, of that copy whole from it, then of all
    # copies from that (a .nodeset each): gmin and source stepping failed the whole copy from nothing at tt
    # (KLU) and ss_cold (Sparse), the one-shot's loop and the 8-stack input diode together
    progress.phase("operating point of the nominal copy")
    bias = spicerun.run_deck(deck(1, points, stop, nominal=True, bias_only=True), Path(f"{base}_op0"),
                             header_text=header, extra_files={"cells.spice": cells})
    # the one-shot's loop (rck -> m -> rst -> rck) has a second point near mid-rail, where the nominal copy's
    # point landed at ff_hot and ff_cold, a .nodeset of the rest state or not: rckk is held at vdd by a source
    # there (the rest state: rck low, rckk and m at vdd), and every copy's own point starts from it
    nominal = spicerun.run_deck(deck(1, points, stop, nodeset=every_copy(node_values(bias, []), [0]), nominal=True,
                                     force={"xtdd_0.rckk": vdd}),
                                Path(f"{base}_op1"), header_text=header, extra_files={"cells.spice": cells})
    if blocks.DONE not in bias or blocks.DONE not in nominal:
        raise RuntimeError("ngspice did not reach the end of the nominal operating point's control block")
    # each copy's own point in a deck of its own (all 30 in one deck took over 7 min at ff_hot)
    start, ic = node_values(nominal, [0]), {}
    for k in range(samples):
        progress.phase(f"operating point of copy {k + 1} of {samples}")
        oplog = spicerun.run_deck(deck(samples, points, stop, nodeset=every_copy(start, [k]), copies=[k]),
                                  Path(f"{base}_op"),
                                  header_text=header, extra_files=files)
        if blocks.DONE not in oplog:
            raise RuntimeError(f"ngspice did not reach the end of copy {k}'s operating point")
        ic.update(node_values(oplog, [k]))
        if not (ic[f"rck_{k}"] < 0.1 * vdd and ic[f"xtdd_{k}.rckk"] > 0.9 * vdd):
            raise RuntimeError(f"copy {k}'s operating point is not the one-shot's rest state: rck "
                               f"{ic[f'rck_{k}']:.3f} V, rckk {ic[f'xtdd_{k}.rckk']:.3f} V")
    progress.phase(f"transient from the operating point of {len(ic)} nodes")
    logtext = spicerun.run_deck(deck(samples, points, stop, ic), folder, header_text=header, extra_files=files)
    if blocks.DONE not in logtext:
        raise RuntimeError("ngspice did not reach the end of its control block")
    names = [f"{v}_{k}" for k in range(samples) for v in VECS]
    t, w = blocks.read_waves(Path(folder) / "waves.txt", names)
    blocks.ran_to(t, stop, "rx_timing")
    half = vdd / 2
    out = []
    for k in range(samples):
        copy = {v: w[f"{v}_{k}"] for v in VECS}
        out.append(copy_figures(t, copy, half, decisions(t, copy, half, decide), states))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="TORIL receive timing path under mismatch",
                                 epilog="Exits 1 when ngspice fails or a wave is missing. An error in the circuit "
                                        "is counted in the figures, never raised.")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", help="run folder (by hand; default build/run/rx_timing-CORNER)")
    ap.add_argument("--samples", type=int, default=SAMPLES, help="by hand: copies in the deck")
    ap.add_argument("--wscale", type=float, help="by hand: the wire-load multiple instead of the corner's")
    args = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR") and (args.samples != SAMPLES or args.wscale):
        print("rx_timing: --samples and --wscale are for runs by hand, never under signoff", file=sys.stderr)
        return 1
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "rx_timing_run"
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        over = {"wscale": args.wscale} if args.wscale else {}
        tag = f"-wscale{args.wscale:g}" if args.wscale else ""
        folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"rx_timing-{args.corner}{tag}"
        header = spicerun.header(args.corner, over)
        cells = blocks.cells_text()
        vdd = float(spicerun.corners()[args.corner]["vdd"])
    progress.start("rx_timing", progress.corner_tag(args.corner, args.wscale))
    t0 = time.monotonic()
    try:
        per_copy = run(folder, header, cells, vdd, args.samples)
        figs = figures(per_copy, vdd)
    except (RuntimeError, ValueError, KeyError, OSError) as err:
        print(f"rx_timing: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    progress.phase(f"done in {time.monotonic() - t0:.0f} s")
    print(f"rx_timing: mismatch delvtrand ~ N(0, 12 mV * sqrt(2 / fins)) on every transistor of "
          f"{', '.join(CELLS)}; seeds {seed(0, 0)}..{seed(args.samples - 1, len(CELLS) - 1)}")
    for name, value in figs.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
