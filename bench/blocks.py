# ======================================================================================================
# blocks.py: the model's block measurements at one corner
# ======================================================================================================
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import spicerun  # noqa: E402
from blocks_common import Runner, cells_text, corner_of, levels  # noqa: E402
from blocks_cmp import cmp_cases, cmp_trip, cmp_walk  # noqa: E402
from blocks_drv import drv_ac, drv_tx, term_values  # noqa: E402
from blocks_rx_back import div_low, rx_back  # noqa: E402
from blocks_des import des_win  # noqa: E402

# read from here by bench/rx_timing.py and its tests
from blocks_common import DONE, IIN_RX, NODE, UI, WIRE, WRITE, on_grid, ran_to, read_waves  # noqa: E402,F401
from blocks_rx_back import (HOLD_VECS, RX_EDGE, RX_MOVES, RX_RST_END, RX_SKEW, RX_T0,  # noqa: E402,F401
                            hold_needs, rx_stimulus)


# ---- the bench --------------------------------------------------------------------------------------
def measure(folder, header, cells, corner, parts=None, save=None):
    """The blocks dict at the corner. parts: the names of the parts to run (default all); save(dict) is
    called after each part with the figures so far. Any failure (a run, a figure) raises RuntimeError."""
    try:
        return _measure(folder, header, cells, corner, parts, save)
    except ValueError as err:
        raise RuntimeError(str(err)) from err


def _measure(folder, header, cells, corner, parts, save):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = Runner(folder, header, cells)
    vdd, rfac, cfac = corner["vdd"], corner["rfac"], corner["cfac"]
    lv = levels(vdd, rfac)
    res = {k: corner[k] for k in ("vdd", "temp", "rfac", "cfac", "wscale")}
    res = {"corner": corner["name"], **res, "levels": lv}
    res["term"] = term_values(cells, rfac, cfac)
    res["cpu_s"] = run.cpu

    def done():
        if save:
            save(res)

    want = set(parts or PARTS)
    if want - set(PARTS):
        raise RuntimeError(f"unknown parts {sorted(want - set(PARTS))}; the parts are {', '.join(PARTS)}")
    if "cmp" in want and "drv" not in want:
        raise RuntimeError("the comparator's walk (part cmp) takes the driver's pad waves: run part drv with it")
    if "cmp" in want:
        trip = cmp_trip(run, cells, lv, vdd)
        res["cmp"] = dict(trip)
        done()
        cases, cin = cmp_cases(run, lv, vdd, trip["trip"], trip["trip_half"])
        res["cmp"].update({"c_in": float(np.mean(list(cin.values()))), "c_in_pins": cin, "cases": cases})
        done()
    if "drv" in want:
        dc = drv_ac(run)
        shape, tx = drv_tx(run, vdd, (dc["v_pad_high"] + 2 * dc["v_pad_low"]) / 3)
        res["drv"] = {**dc, **shape}
        res["tx"] = tx
        done()
    if "cmp" in want:
        res["cmp"]["cases"] += cmp_walk(run, res, vdd, {"full": res["cmp"]["trip"], "half": res["cmp"]["trip_half"]})
        done()
    if "rx" in want:
        res["rx"] = rx_back(run, vdd)
        done()
        need, cases = div_low(run, vdd)
        res["rx"]["div_low_need"] = need
        # (rck width, low time, clock-to-q rise, fall, clean) of each width run, null where the pulse did not
        # get through sdly
        res["rx"]["div_cases"] = [[None if x != x else x for x in c] for c in cases]
        done()
        res["rx"].update(des_win(run, vdd))
        done()
    return res


PARTS = ("cmp", "drv", "rx")


def summary(res):
    lines = []

    def walk(prefix, v):
        if isinstance(v, dict):
            for k, x in v.items():
                walk(f"{prefix}.{k}" if prefix else k, x)
        elif isinstance(v, list):
            if v and isinstance(v[0], dict):
                lines.append(f"{prefix}: {len(v)} entries")
            elif v and isinstance(v[0], (int, float)):
                a = np.array([np.nan if x is None else x for x in v], dtype=float)
                lines.append(f"{prefix}: {len(v)} values, {np.nanmin(a):.4g} .. {np.nanmax(a):.4g}")
            else:
                lines.append(f"{prefix}: {len(v)} items")
        else:
            lines.append(f"{prefix} = {v:.6g}" if isinstance(v, float) else f"{prefix} = {v}")
    walk("", res)
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model's block measurements at one corner")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", help="run folder (default build/run/blocks-CORNER)")
    ap.add_argument("--parts", help="comma list of " + ",".join(PARTS))
    args = ap.parse_args(argv)
    folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"blocks-{args.corner}"
    corner = corner_of(args.corner)
    out = folder / "blocks.json"

    def save(res):
        folder.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(res, indent=1) + "\n")

    try:
        res = measure(folder, spicerun.header(args.corner), cells_text(), corner,
                      parts=args.parts.split(",") if args.parts else None, save=save)
    except (RuntimeError, ValueError, OSError) as err:
        print(f"blocks: {err}", file=sys.stderr)
        return 1
    save(res)
    for line in summary(res):
        print(line)
    print(f"cpu_s.total = {sum(res['cpu_s'].values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
