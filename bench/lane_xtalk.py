# ======================================================================================================
# lane_xtalk.py: the neighbours' crosstalk and the victim's own channel change, transistors, from lane runs
# ======================================================================================================
"""The victim's comparator differences in three runs of bench/lane.py at one corner (the same bits, seeds, codes
and supply network), taken apart:

    python3 bench/lane_xtalk.py build/run/alone/tt build/run/quiet/tt build/run/fext/tt

    xtalk_*    among less quiet: the neighbours' switching, their crosstalk through the bundle and their supply
               ripple together. Quiet is the FEXT deck with the neighbours held in reset (--quiet), so the
               victim's own channel and loads are the same on both sides.
    channel_*  quiet less alone: the victim's own channel change, the bundle's ladder (wire C beside a ground
               line) against the lone channel (wire C at the open edge), with no neighbour switching.
    total_*    among less alone: the two together (what an among-less-alone comparison reads).

Each is taken point by point on the runs' common 0.5 ps grid after the start-up (MEAS_START) and up to 1 ns before
the end. For A-B, B-C and C-A it gives the largest change at the eye's sampling phase of the subtracted run (each
symbol's time plus its eye phase) and the largest anywhere, and the largest change of the victim's own vdd_tx and
vdd_rx. A shift of an edge in time shows as a change on the edge, so "anywhere" is an upper bound.

--model sets the model's superposition beside it (toril/model.py model_for_lane on the victim's symbols of the
run among neighbours, the blocks that run measured, trip points 0, no supply path): model_xtalk_* the bundle's own
response with the neighbours' symbols less the same with the neighbours holding state A; model_channel_* the
bundle's own response with the neighbours holding state A less the lone channel's response. With three runs it
also gives excess_*: among less quiet on the transistors less the model's crosstalk on the same symbols, what the
transistors show beyond the model's channel (the supply ripple, the simulator's resolution). --model-only takes
the run among neighbours alone and gives the model's two parts only (NEXT, which has no quiet run: quiet is the
FEXT deck, and NEXT's would hold the neighbours on the receive die).

The runs must be of one victim: their cells (the seeded mismatch) and the victim's data and trim sources the same.
"""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import model as model_bench  # noqa: E402

DIFFS = (("ab", "ra", "rb"), ("bc", "rb", "rc"), ("ca", "rc", "ra"))
# the victim's own sources in a lane deck: its data (Bd0..Bd7) and its trim codes
VICTIM = re.compile(r"(?m)^(?:Bd[0-7]|V[ts](?:ab|bc|ca)[0-5]?) .*$")


def compare(base, other, vdd):
    """Figures (mV) of the waves of other less the waves of base, at base's sampling phase: {name: value}."""
    ta, wa = base
    tb, wb = other
    n = min(len(ta), len(tb))
    if n < 100 or not np.allclose(ta[:n], tb[:n], rtol=0, atol=1e-15):
        raise ValueError("the two runs are not on the same time grid")
    t = ta[:n]
    keep = (t > lane.MEAS_START) & (t < t[-1] - 1e-9)
    sym_t, sym_s = lane._states_after(t, {k: v[:n] for k, v in wa.items()}, vdd)
    phase = lane.measure.eye_height(t, wa["ra"][:n], wa["rb"][:n], wa["rc"][:n], sym_t, sym_s, lane.UI)["phase"]
    at = sym_t + phase
    at = at[(at > lane.MEAS_START) & (at < t[-1] - 1e-9)]
    out = {}
    for name, x, y in DIFFS:
        d = (wb[x][:n] - wb[y][:n]) - (wa[x][:n] - wa[y][:n])
        out[f"{name}_sampling_mv"] = float(np.max(np.abs(np.interp(at, t, d)))) * 1e3
        out[f"{name}_anywhere_mv"] = float(np.max(np.abs(d[keep]))) * 1e3
    for die in ("tx", "rx"):
        out[f"vdd_{die}_change_mv"] = float(np.max(np.abs((wb[f"vdd_{die}"][:n] - wa[f"vdd_{die}"][:n])[keep]))) * 1e3
    return out


def same_victim(folders):
    """Raise ValueError unless every run has the same cells and the same victim data and trim sources."""
    first = folders[0]
    for folder in folders[1:]:
        if (folder / "cells.spice").read_text() != (first / "cells.spice").read_text():
            raise ValueError(f"{folder} and {first}: not the same cells (seeded mismatch)")
        if VICTIM.findall((folder / "deck.sp").read_text()) != VICTIM.findall((first / "deck.sp").read_text()):
            raise ValueError(f"{folder} and {first}: not the same victim bits or trim codes")


def model_compare(among, folder, vdd, quiet_run=None):
    """The model's two parts on the run's victim symbols (module docstring): {model_xtalk_*, model_channel_*},
    and with the transistor run among quiet neighbours excess_*."""
    t, w = among
    blocks = json.loads((folder.parent / (folder.name + "_model") / "blocks.json").read_text())
    nb = json.loads((folder.parent / (folder.name + "_bundle.json")).read_text())
    sym_t, sym_s = lane._states_after(t, w, vdd)
    sending = [lane._states_after(t, w, vdd, prefix=f"{n}_") for n in lane.NEIGHBOURS]
    kw = dict(arrangement=lane.wiring(nb["arrangement"]), layout="shielded")
    alone = model_bench.model_for_lane(blocks, sym_s, sym_t, t, [0.0] * 3)
    quiet = model_bench.model_for_lane(blocks, sym_s, sym_t, t, [0.0] * 3, aggressors=lane.held_neighbours(sym_t),
                                       **kw)
    mixed = model_bench.model_for_lane(blocks, sym_s, sym_t, t, [0.0] * 3, aggressors=sending, **kw)
    alone, quiet, mixed = ((t, dict(w, ra=r[0], rb=r[1], rc=r[2])) for r in (alone, quiet, mixed))
    out = {f"model_xtalk_{k}": v for k, v in compare(quiet, mixed, vdd).items() if not k.startswith("vdd_")}
    out.update({f"model_channel_{k}": v for k, v in compare(alone, quiet, vdd).items() if not k.startswith("vdd_")})
    if quiet_run is not None:
        beyond = dict(w, **{r: w[r] - (mixed[1][r] - quiet[1][r]) for r in ("ra", "rb", "rc")})
        out.update({f"excess_{k}": v for k, v in compare(quiet_run, (t, beyond), vdd).items()
                    if not k.startswith("vdd_")})
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", type=Path, nargs="+",
                    help="run folders (each holds lane_waves.txt) of the lane alone, among quiet neighbours "
                         "(--quiet) and among its sending neighbours; with --model-only that last one alone")
    ap.add_argument("--model", action="store_true", help="the model's two parts beside it")
    ap.add_argument("--model-only", action="store_true", help="the model's two parts only, from one run")
    ap.add_argument("--vdd", type=float, default=None, help="the transmit die's vdd (default the corner's, from "
                                                              "the first run's header)")
    args = ap.parse_args(argv)
    if len(args.runs) != (1 if args.model_only else 3):
        ap.error("three run folders (alone, quiet, among), or one with --model-only")
    vdd = args.vdd
    if vdd is None:
        header = (args.runs[0] / "header.spice").read_text()
        vdd = float(header.split(".param vdd=")[1].split()[0])
    try:
        out = {}
        if not args.model_only:
            same_victim(args.runs)
            alone, quiet, among = (lane.read_waves(f / "lane_waves.txt") for f in args.runs)
            for part, base, other in (("xtalk", quiet, among), ("channel", alone, quiet), ("total", alone, among)):
                out.update({f"{part}_{k}": v for k, v in compare(base, other, vdd).items()})
        else:
            among = lane.read_waves(args.runs[0] / "lane_waves.txt")
        if args.model or args.model_only:
            out.update(model_compare(among, args.runs[-1], vdd, None if args.model_only else quiet))
    except (OSError, ValueError, RuntimeError) as err:
        print(f"lane_xtalk: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
