# ======================================================================================================
# lane_xtalk.py: the neighbours' effect on the victim's waves, transistors, from two lane runs
# ======================================================================================================
"""The victim's comparator differences among its neighbours less the same differences alone, from two runs of
bench/lane.py at one corner (the same bits, codes and supply network; one --alone, one with neighbours):

    python3 bench/lane_xtalk.py build/run/alone/tt build/run/fext/tt

Both runs write their waves on the same 0.5 ps grid, so the difference is taken point by point after the
start-up (MEAS_START) and up to 1 ns before the end. It prints, for A-B, B-C and C-A, the largest change at the
eye's sampling phase of the run alone (each symbol's time plus eye_phase) and the largest anywhere, and the largest
change of the victim's own vdd_tx and vdd_rx. It holds the channel's crosstalk and the supply's together, and a
shift of an edge in time shows as a change on the edge, so "anywhere" is an upper bound of the crosstalk.

--model sets the model's superposition beside it: toril/model.py model_for_lane on the victim's symbols of the run
among neighbours, with and without the neighbours' symbols, on the blocks that run measured (its _model folder),
the same figures of the model's waves (model_xtalk_*; no supply path, trip points 0).
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import model as model_bench  # noqa: E402

DIFFS = (("ab", "ra", "rb"), ("bc", "rb", "rc"), ("ca", "rc", "ra"))


def compare(alone, among, vdd):
    """Figures (mV) of the waves among neighbours less the waves alone: {name: value}."""
    ta, wa = alone
    tb, wb = among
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
        out[f"xtalk_{name}_sampling_mv"] = float(np.max(np.abs(np.interp(at, t, d)))) * 1e3
        out[f"xtalk_{name}_anywhere_mv"] = float(np.max(np.abs(d[keep]))) * 1e3
    for die in ("tx", "rx"):
        out[f"vdd_{die}_change_mv"] = float(np.max(np.abs((wb[f"vdd_{die}"][:n] - wa[f"vdd_{die}"][:n])[keep]))) * 1e3
    return out


def model_compare(among, folder, vdd):
    """The model's waves on the run's victim symbols with the neighbours' symbols less without them: the
    figures of compare(), named model_xtalk_*."""
    t, w = among
    blocks = json.loads((folder.parent / (folder.name + "_model") / "blocks.json").read_text())
    nb = json.loads((folder.parent / (folder.name + "_bundle.json")).read_text())
    sym_t, sym_s = lane._states_after(t, w, vdd)
    aggressors = [lane._states_after(t, w, vdd, prefix=f"{n}_") for n in lane.NEIGHBOURS]
    alone = model_bench.model_for_lane(blocks, sym_s, sym_t, t, [0.0] * 3)
    mixed = model_bench.model_for_lane(blocks, sym_s, sym_t, t, [0.0] * 3, aggressors=aggressors,
                                       arrangement=nb["arrangement"], layout="shielded")
    base = dict(w)
    waves = [dict(base, ra=r[0], rb=r[1], rc=r[2]) for r in (alone, mixed)]
    out = compare((t, waves[0]), (t, waves[1]), vdd)
    return {f"model_{k}": v for k, v in out.items() if k.startswith("xtalk_")}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("alone", type=Path, help="run folder of the lane alone (holds lane_waves.txt)")
    ap.add_argument("among", type=Path, help="run folder of the lane among its neighbours")
    ap.add_argument("--model", action="store_true", help="the model's superposition beside it")
    ap.add_argument("--vdd", type=float, default=None, help="the transmit die's vdd (default the corner's, from "
                                                              "the run alone's header)")
    args = ap.parse_args(argv)
    vdd = args.vdd
    if vdd is None:
        header = (args.alone / "header.spice").read_text()
        vdd = float(header.split(".param vdd=")[1].split()[0])
    among = lane.read_waves(args.among / "lane_waves.txt")
    out = compare(lane.read_waves(args.alone / "lane_waves.txt"), among, vdd)
    if args.model:
        out.update(model_compare(among, args.among, vdd))
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
