# ======================================================================================================
# enc_window.py: de and do windows at enc's closing edges
# ======================================================================================================
"""de/do windows at enc's inputs and the symbol edges' spread, over the PRBS7 run.

Exits 1 when the run fails, a figure can't be computed, a bit is wrong or a de/do window is under 30 ps.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from toril import spicerun  # noqa: E402
import tx_digital_check as txc  # noqa: E402

# ---- windows ----------------------------------------------------------------------------------------

UI = 78.125e-12
LIMIT_PS = 30.0


def windows(tdata, tclk):
    """Setup (clock - last data change before) and hold (next data change - clock), each per clock edge that has
    a data change on that side; returns (min setup, min hold) in s."""
    su, ho = [], []
    for c in tclk:
        before = tdata[tdata <= c]
        after = tdata[tdata > c]
        if len(before):
            su.append(c - before[-1])
        if len(after):
            ho.append(after[0] - c)
    if not su or not ho:
        raise RuntimeError("no data change around the clock edges")
    return min(su), min(ho)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wscale", type=float, default=None, help="wire load multiple (by hand; default the corner's)")
    ap.add_argument("--reuse", action="store_true", help="analyse the last run's waveforms without running")
    args = ap.parse_args(argv)
    root = spicerun.ROOT
    tag = "" if args.wscale is None else f"-wscale{args.wscale:g}"
    over = None if args.wscale is None else {"wscale": args.wscale}
    folder = root / "build" / "run" / f"enc_window-{args.corner}{tag}"
    if not args.reuse:
        try:
            log = spicerun.run_deck((root / "bench" / "enc_window.sp").read_text(), folder, args.corner, overrides=over)
        except RuntimeError as err:
            print(err, file=sys.stderr)
            return 1
    else:
        log = (folder / "run.log").read_text()
    vals = spicerun.values(log)
    vdd = float(spicerun.corners()[args.corner]["vdd"])
    w = txc.load(folder / "enc_window_wave.txt")
    t = w["time"]
    if "tstop_ps" not in vals or t[-1] < vals["tstop_ps"] * 1e-12 * 0.999:
        print("run did not reach its stop time", file=sys.stderr)
        return 1
    p = txc.deck_params((root / "bench" / "tx_digital_fixture.sp").read_text())
    t0 = float(p["t0"].rstrip("p")) * 1e-12
    tstart = float(p["trst"].rstrip("p")) * 1e-12 + 100e-12
    h = vdd / 2

    def cross(name, direction=0):
        tc, sg = txc.crossings(t, w[name], h, direction)
        return tc[tc > tstart]

    rises, falls = cross("ck6g4", 1), cross("ck6g4", -1)
    de_su, de_ho = windows(cross("de"), falls)
    do_su, do_ho = windows(cross("do"), falls)
    # symbol edges against the source grid
    ck, sg = txc.crossings(t, w["ck6g4"], h)
    keep = ck > tstart
    ck, sg = ck[keep], sg[keep]
    sym = txc.symbol_edges(w, vdd, ck)
    ok = ~np.isnan(sym)
    if ok.sum() < 64:
        print(f"only {ok.sum()} clean symbol edges", file=sys.stderr)
        return 1
    # offsets from the source grid modulo one UI, about their median (txck's delay can sit near UI / 2, where
    # rounding each clock edge to the grid split the edges by a whole UI: doc/notes/093)
    off = np.mod(sym[ok] - t0 - 6e-12, UI)
    mid = np.median(off)
    res = mid + np.mod(off - mid + UI / 2, UI) - UI / 2
    skew = res.max() - res.min()
    dcd = res[sg[ok] < 0].mean() - res[sg[ok] > 0].mean()
    # inside ser
    r3, f3 = cross("ck3g2", 1), cross("ck3g2", -1)
    s0 = [windows(cross(n), r3) for n in ("xser.e0", "xser.o0")]
    s1 = [windows(cross(n), f3) for n in ("xser.e1", "xser.o1")]
    e_su = min(x[0] for x in s0 + s1)
    e_ho = min(x[1] for x in s0 + s1)
    # data: every word changes at tlaunch + n*625 ps (the d0 source is representative: all eight change together,
    # so use the launch times, not d0's own crossings, which skip words where d0 repeats)
    r1, f1 = cross("ck1g6", 1), cross("ck1g6", -1)
    tl = t0 + float(p["ph1"].rstrip("p")) * 1e-12 + 100e-12 + 7.5e-12
    launches = tl + 625e-12 * np.arange(0, 40)
    d_su = min(windows(launches, f1)[0], windows(launches, r1)[0])
    d_ho = min(windows(launches, f1)[1], windows(launches, r1)[1])
    # enc's state loop and the output mux's select (crossings of the inner nodes, each in the period before the edge)
    def last_before(tn, edges):
        out = []
        for c in edges:
            b = tn[(tn <= c) & (tn > c - 2 * UI)]
            if len(b):
                out.append(c - b[-1])
        return min(out) if out else np.inf

    def first_after(tn, edges):
        out = []
        for c in edges:
            a = tn[(tn > c) & (tn < c + 2 * UI)]
            if len(a):
                out.append(a[0] - c)
        return min(out) if out else np.inf

    loop = min([last_before(cross(f"xenc.nxl{b}"), falls) for b in "abc"] +
               [last_before(cross(f"xenc.nxb{b}"), rises) for b in "abc"])
    a_sl = min(last_before(cross(f"xenc.nxa{b}"), falls) for b in "abc")
    sel_su = min([last_before(cross(f"xenc.qa{b}"), falls) for b in "abc"] +
                 [last_before(cross(f"xenc.qb{b}"), rises) for b in "abc"])
    sel_ho = min([first_after(cross(f"xenc.qa{b}"), rises) for b in "abc"] +
                 [first_after(cross(f"xenc.qb{b}"), falls) for b in "abc"])
    if not np.isfinite(loop) or not np.isfinite(a_sl) or not np.isfinite(sel_su) or not np.isfinite(sel_ho):
        print("enc's inner nodes never change", file=sys.stderr)
        return 1
    figs = dict(de_setup_ps=de_su, de_hold_ps=de_ho, do_setup_ps=do_su, do_hold_ps=do_ho, enc_out_skew_ps=skew,
                enc_out_dcd_ps=dcd, ser_e_setup_ps=e_su, ser_e_hold_ps=e_ho, ser_d_setup_ps=d_su, ser_d_hold_ps=d_ho,
                enc_loop_slack_ps=loop, enc_a_slack_ps=a_sl, enc_sel_setup_ps=sel_su, enc_sel_hold_ps=sel_ho)
    for k, v in figs.items():
        print(f"{k} = {v * 1e12:.2f}")
    worst = min(de_su, de_ho, do_su, do_ho) * 1e12

    # bit check
    r = txc.analyse(w, vdd, {"tlaunch_s": tl - 7.5e-12}, tstart + 100e-12)
    txc.print_bit_check(r)
    if "power_mw" not in vals:
        print("power_mw missing from the run log", file=sys.stderr)
        return 1
    print(f"power_mw = {vals['power_mw']:.4f}")
    return 0 if worst >= LIMIT_PS and r["tx_bit_errors"] == 0 and r["tx_bits_compared"] >= 64 else 1


if __name__ == "__main__":
    sys.exit(main())
