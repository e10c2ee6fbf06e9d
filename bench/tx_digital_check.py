# ======================================================================================================
# tx_digital_check.py: PRBS7 check of the transmitter's digital cells
# ======================================================================================================
"""PRBS check of the transmitter's digital cells (txck + ser + enc) at one corner.

Exits 1 when the run fails, a figure can't be computed, or any bit is wrong.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from toril import spicerun  # noqa: E402
import tx_digital_prbs  # noqa: E402

UI = 78.125e-12
T6 = 156.25e-12


# ---- waveforms --------------------------------------------------------------------------------------

def load(path):
    """wrdata file (single time scale, vector names) -> dict name -> array."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n.replace("v(", "").replace(")", ""): data[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, direction=0):
    """Times where v crosses level (linear interpolation); direction +1 rising, -1 falling, 0 both.
    Returns (times, signs)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    tc = t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
    sg = np.where(s[idx + 1] > s[idx], 1, -1)
    if direction:
        keep = sg == direction
        return tc[keep], sg[keep]
    return tc, sg


def deck_params(text):
    """The .param values of the deck that set its timing (ps)."""
    vals = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for item in line.split()[1:]:
                k, v = item.split("=", 1)
                vals[k] = v
    return vals


def symbol_edges(w, vdd, ck_edges, window=70e-12):
    """For each clock edge, the symbol edge after it on sa/sb/sc: mean of the rising and falling wires'
    crossings within window. Returns array (nan where the symbol did not switch one up, one down)."""
    t = w["time"]
    cr = {n: crossings(t, w[n], vdd / 2) for n in ("sa", "sb", "sc")}
    out = []
    for e in ck_edges:
        ups, downs = [], []
        for n in ("sa", "sb", "sc"):
            tc, sg = cr[n]
            sel = (tc > e) & (tc < e + window)
            ups += list(tc[sel & (sg > 0)])
            downs += list(tc[sel & (sg < 0)])
        out.append(0.5 * (ups[0] + downs[0]) if len(ups) == 1 and len(downs) == 1 else np.nan)
    return np.array(out)


def states(w, vdd, times):
    """One-hot state index (0=A, 1=B, 2=C) of sa sb sc at the given times; -1 where not one-hot."""
    t = w["time"]
    v = np.stack([np.interp(times, t, w[n]) for n in ("sa", "sb", "sc")]) > vdd / 2
    st = np.full(len(times), -1)
    one = v.sum(axis=0) == 1
    st[one] = np.argmax(v[:, one], axis=0)
    return st


# ---- bit check --------------------------------------------------------------------------------------

def analyse(w, vdd, par, t_start, min_bits=64):
    """Decode and compare, over at least min_bits symbols. Returns a dict of figures."""
    t = w["time"]
    sent = tx_digital_prbs.bits()
    ck, sg = crossings(t, w["ck6g4"], vdd / 2)
    # the last edges' symbols would be sampled past the end of the run
    keep = (ck > t_start) & (ck < t[-1] - 120e-12)
    ck, sg = ck[keep], sg[keep]
    sym = symbol_edges(w, vdd, ck)
    lat = sym - ck
    ok = ~np.isnan(lat)
    if ok.sum() < min_bits:
        raise RuntimeError(f"only {ok.sum()} clean symbol edges after {t_start * 1e12:.0f} ps")
    dly = np.nanmedian(lat)
    st = states(w, vdd, ck + dly + UI / 2)
    # rotation from each symbol to the next: +1 (A->B->C->A) clockwise = 1, -1 counter-clockwise = 0
    rot = (st[1:] - st[:-1]) % 3
    bad = (st[1:] < 0) | (st[:-1] < 0) | (rot == 0)
    rx = np.where(rot == 1, 1, 0)
    # the symbol k+1 (edge ck[k+1]) carries bit rx[k], so find the shift of the sent stream that fits best
    best = None
    nsent = len(sent)
    for shift in range(-len(rx), nsent):
        # rx[k] <-> sent[k + shift]
        k = np.arange(len(rx))
        j = k + shift
        m = (j >= 0) & (j < nsent)
        if m.sum() < min_bits:
            continue
        err = int(np.sum((rx[m] != np.array(sent)[j[m]]) | bad[m]))
        if best is None or err < best[0] or (err == best[0] and m.sum() > best[1]):
            best = (err, int(m.sum()), shift)
    err, ncmp, shift = best
    # symbol carrying bit n (n = k + shift) leaves at sym[k + 1]
    k0 = -shift  # index of rx carrying bit 0 (may be negative: bit 0 came before t_start)
    tl = float(par["tlaunch_s"])
    lats = []
    for wd in range(len(sent) // 8):
        k = 8 * wd + k0
        if 0 <= k < len(rx) and not np.isnan(sym[k + 1]):
            lats.append(sym[k + 1] - (tl + wd * 625e-12))
    d0_at_fall = [sg[8 * wd + k0 + 1] < 0 for wd in range(len(sent) // 8) if 0 <= 8 * wd + k0 + 1 < len(sg)]
    return dict(tx_bit_errors=err, tx_bits_compared=ncmp, latency_ps=np.median(lats) * 1e12,
                clk_to_out_ps=np.nanmax(lat) * 1e12, clk_to_out_min_ps=np.nanmin(lat) * 1e12,
                d0_at_fall=int(all(d0_at_fall)), symbol_edges=sym, ck_edges=ck, ck_signs=sg)


def print_bit_check(r):
    """The bit check's figures, as this bench and bench/enc_window.py print them."""
    print(f"tx_bit_errors = {r['tx_bit_errors']}")
    print(f"tx_bits_compared = {r['tx_bits_compared']}")
    print(f"d0_at_fall = {r['d0_at_fall']}")
    print(f"latency_ps = {r['latency_ps']:.2f}")
    print(f"clk_to_out_ps = {r['clk_to_out_ps']:.2f}")
    print(f"clk_to_out_min_ps = {r['clk_to_out_min_ps']:.2f}")

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--reuse", action="store_true", help="analyse the last run's waveforms without running")
    args = ap.parse_args(argv)
    root = spicerun.ROOT
    folder = root / "build" / "run" / f"tx_digital-{args.corner}"
    text = (root / "bench" / "tx_digital.sp").read_text()
    if args.reuse:
        log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
    else:
        try:
            log = spicerun.run_deck(text, folder, args.corner)
        except RuntimeError as err:
            print(err, file=sys.stderr)
            return 1
    vdd = float(spicerun.corners()[args.corner]["vdd"])
    vals = spicerun.values(log)
    w = load(folder / "tx_digital_wave.txt")
    if w["time"][-1] < float(vals.get("tstop_ps", 0)) * 1e-12 * 0.999:
        print("run did not reach its stop time", file=sys.stderr)
        return 1
    p = deck_params((root / "bench" / "tx_digital_fixture.sp").read_text())
    t0 = float(p["t0"].rstrip("p")) * 1e-12
    ph1 = float(p["ph1"].rstrip("p")) * 1e-12
    trst = float(p["trst"].rstrip("p")) * 1e-12
    par = {"tlaunch_s": t0 + ph1 + 100e-12}
    r = analyse(w, vdd, par, trst + 200e-12)
    # source ck6g4i edges (50 % of the pulse at c6s): t0 + 6 ps + k*78.125 ps
    src = t0 + 6e-12 + np.round((r["ck_edges"] - t0 - 6e-12) / UI) * UI
    c2s = np.nanmax(r["symbol_edges"] - src) * 1e12
    print_bit_check(r)
    print(f"clk_to_out_src_ps = {c2s:.2f}")
    if "power_mw" in vals:
        print(f"power_mw = {vals['power_mw']:.4f}")
    else:
        print("power_mw missing from the run log", file=sys.stderr)
        return 1
    return 0 if r["tx_bit_errors"] == 0 and r["tx_bits_compared"] >= 64 else 1


if __name__ == "__main__":
    sys.exit(main())
