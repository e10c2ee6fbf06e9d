# ======================================================================================================
# des_keep.py: des's slow latches keeping their bits under mismatch
# ======================================================================================================
"""des_keep: do des's stage-2 and stage-3 latches keep what they took? div x3 + des, seeded copies, one corner.

Run one copy a deck, about 2 CPU minutes at ss_hot, because four copies in one deck are far slower
(doc/notes/271). Exits 1 on any bit error, a margin under 0, or a run that did not reach its stop time.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from toril import offset, spicerun  # noqa: E402
import rx_back_check as rxb  # noqa: E402

# ---- seeds and numerics -----------------------------------------------------------------------------

LANE_SEEDS = (1015, 1016, 1017, 1018)      # bench/lane.py RX_MISMATCH: xdiv1..3, xdes
STOP = 16.6e-9
# the lane deck's numerics (bench/lane.py OPTIONS, TMAX), where the lost bits were seen
OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3"
TMAX = 2.25e-12
EDGE_SKIP = 1.0e-9          # closing edges judged from here on (the reset release at 400 ps, one word)
PRE = 2e-12                 # the side stored: x this long before the clock crosses vdd/2
T_SETTLE = 3e-12            # judged from this long after the crossing ...
T_GUARD = 10e-12            # ... to this long before the latch opens again
# slow latches of spice/des.sp: instance -> (stage clock, closes at its rise (True) or fall (False)).
# A latch with en = cNb is open on cN low and closes at the rise of cN. One with en = cN closes at the fall.
SLOW = {}
for _n in ("aa1", "aa3", "ba1", "ba3", "ab2", "bb2"):
    SLOW[f"x{_n}x"] = ("c3", True)
for _n in ("aa2", "ba2", "ab1", "bb1"):
    SLOW[f"x{_n}x"] = ("c3", False)
for _j in range(4):
    SLOW[f"p{_j}a_x"] = ("c1", True)
    SLOW[f"p{_j}b_x"] = ("c1", False)
    SLOW[f"d{_j}x"] = ("c1", True)
    SLOW[f"p{_j + 4}a_x"] = ("c1", False)
    SLOW[f"d{_j + 4}x"] = ("c1", True)


# ---- deck -------------------------------------------------------------------------------------------

def seeds(k):
    return LANE_SEEDS if k == 0 else tuple(7000 + 10 * k + j for j in range(4))


def cells_text(copies, first=0, source=ROOT):
    """The seeded copies div_K_1..3 and des_K of every copy K, with sdly (nominal)."""
    cells = "\n".join((source / "spice" / f"{c}.sp").read_text() for c in ("div", "des", "sdly"))
    out = [(source / "spice" / "sdly.sp").read_text()]
    for k in range(first, first + copies):
        s = seeds(k)
        for j in range(3):
            out.append(offset.mismatched_tree(cells, "div", f"div_{k}_{j + 1}", s[j]))
        out.append(offset.mismatched_tree(cells, "des", f"des_{k}", s[3]))
    return "\n".join(out)


def deck_text(copies, first=0):
    base = (ROOT / "bench" / "rx_back.sp").read_text().splitlines()
    pwl = [line for line in base if line.startswith("vrdat") or line.startswith("+ ")]
    lines = ["* des_keep: div x3 + des, seeded copies (written by bench/des_keep.py)",
             ".include header.spice", ".include cells.spice",
             f".options {OPTIONS}",
             "* 100 G shunts: des's bistable latches stall the DC operating point without them (doc/notes/052)",
             ".options rshunt=1e10", ".csparam vddc={vdd}",
             "vdd vdd 0 {vdd}", "vrst rst 0 pwl(0 {vdd} 397.5p {vdd} 402.5p 0)",
             "vrck rck 0 pulse(0 {vdd} 47.5p 5p 5p 13p 78.125p)", "xsdly vdd 0 rck 0 rckd sdly"] + pwl
    vec = []
    for k in range(first, first + copies):
        lines += [f"xdv{k}1 vdd 0 rckd rst ck6g4r_{k} ck6g4rb_{k} div_{k}_1",
                  f"xdv{k}2 vdd 0 ck6g4r_{k} rst ck3g2r_{k} ck3g2rb_{k} div_{k}_2",
                  f"xdv{k}3 vdd 0 ck3g2r_{k} rst ck1g6r_{k} ck1g6rb_{k} div_{k}_3",
                  f"xd{k} vdd 0 rdat ck6g4r_{k} ck3g2r_{k} ck1g6r_{k} rst " +
                  " ".join(f"q{j}_{k}" for j in range(8)) + f" rck1g6_{k} des_{k}"]
        lines += [f"Cq{j}_{k} q{j}_{k} 0 1f" for j in range(8)] + [f"Crck_{k} rck1g6_{k} 0 2f"]
        vec += [f"v(rck1g6_{k})"] + [f"v(q{j}_{k})" for j in range(8)]
        vec += [f"v(xd{k}.c3)", f"v(xd{k}.c1)"] + [f"v(xd{k}.{n})" for n in SLOW]
    # for reading by hand: stage 2's and 3's cb of the first copy
    vec += [f"v(xd{first}.c3b)", f"v(xd{first}.c1b)"]
    lines += [".control", "save " + " ".join(vec), f"tran 0.5p {STOP * 1e9:.1f}n 0 {TMAX * 1e12:.2f}p",
              "set wr_singlescale", "set wr_vecnames"]
    for i in range(0, len(vec), 40):       # one wrdata a group of vectors (line length)
        lines.append(f"wrdata des_keep_{i // 40}.txt " + " ".join(vec[i:i + 40]))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- judgement --------------------------------------------------------------------------------------

def keep_margin(t, x, clk, closes_at_rise, th, start=EDGE_SKIP):
    """Least distance (V) of x from th on its stored side over each closed phase of a latch; (margin, edges).
    clk is the latch's stage clock; the latch closes at its rises (closes_at_rise) or falls and opens at the
    other edges. The stored side is x PRE before the closing crossing."""
    close = rxb.crossings(t, clk, th, closes_at_rise)
    opens = rxb.crossings(t, clk, th, not closes_at_rise)
    worst, n = None, 0
    for tc in close[close > start]:
        later = opens[opens > tc]
        if len(later) == 0:
            break
        side = 1.0 if np.interp(tc - PRE, t, x) > th else -1.0
        win = (t >= tc + T_SETTLE) & (t <= later[0] - T_GUARD)
        if not win.any():
            raise ValueError(f"no samples in the closed phase after {tc * 1e12:.1f} ps")
        m = float(np.min((x[win] - th) * side))
        worst = m if worst is None else min(worst, m)
        n += 1
    if n == 0:
        raise ValueError("no closing edge to judge")
    return worst, n


def word_errors(t, rck, q, th, tr=400e-12):
    """Bit errors of q0..q7 read at rck1g6's rises (bench/rx_back_check.py's reading and alignment)."""
    rises = rxb.crossings(t, rck, th, True)
    rises = rises[rises > tr][rxb.SKIP_WORDS:]
    bits = []
    for tw in rises:
        bits += [int(np.interp(tw, t, q[:, j]) > th) for j in range(8)]
    ref = rxb.prbs7(127)
    best = min(sum(b != ref[(off + i) % 127] for i, b in enumerate(bits)) for off in range(127))
    return best, len(bits)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--set", action="append", default=[], help="param=value, e.g. wscale=2")
    ap.add_argument("--copies", type=int, default=1)
    ap.add_argument("--first", type=int, default=0, help="the first copy's number (its seeds)")
    ap.add_argument("--out")
    args = ap.parse_args()
    overrides = dict(s.split("=", 1) for s in args.set)
    folder = Path(args.out or ROOT / "build" / "run" / f"des_keep-{args.corner}")
    print(f"des_keep: {args.copies} copies at {args.corner} {overrides or ''} in {folder}", file=sys.stderr)
    try:
        spicerun.run_deck(deck_text(args.copies, args.first), folder, args.corner, overrides,
                          extra_files={"cells.spice": cells_text(args.copies, args.first)})
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    th = spicerun.corners()[args.corner]["vdd"] / 2
    cols, data = [], []
    i = 0
    while (folder / f"des_keep_{i}.txt").exists():
        f = folder / f"des_keep_{i}.txt"
        cols += f.open().readline().split()[1:]
        data.append(np.loadtxt(f, skiprows=1))
        i += 1
    t = data[0][:, 0]
    if t[-1] < STOP - 1e-12:
        print(f"error: run stopped at {t[-1] * 1e9:.3f} ns", file=sys.stderr)
        return 1
    v = {name: col for name, col in zip(cols, np.hstack([d[:, 1:] for d in data]).T)}
    ok, worst_m, worst_e = True, None, 0
    for k in range(args.first, args.first + args.copies):
        q = np.column_stack([v[f"v(q{j}_{k})"] for j in range(8)])
        err, nbits = word_errors(t, v[f"v(rck1g6_{k})"], q, th)
        marg, edges, where = None, 0, ""
        for node, (clk, at_rise) in SLOW.items():
            m, n = keep_margin(t, v[f"v(xd{k}.{node})"], v[f"v(xd{k}.{clk})"], at_rise, th)
            edges += n
            if marg is None or m < marg:
                marg, where = m, node
        print(f"des_keep_bit_errors_{k} = {err}")
        print(f"des_keep_bits_{k} = {nbits}")
        print(f"des_keep_margin_mv_{k} = {marg * 1e3:.1f}")
        print(f"des_keep_edges_{k} = {edges}")
        print(f"des_keep_worst_latch_{k}: {where}")
        ok &= err == 0 and marg > 0 and nbits >= 120
        worst_m = marg if worst_m is None else min(worst_m, marg)
        worst_e = max(worst_e, err)
    print(f"des_keep_bit_errors = {worst_e}")
    print(f"des_keep_margin_mv = {worst_m * 1e3:.1f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
