# ======================================================================================================
# model.py: the statistical model at one corner
# ======================================================================================================
"""The model bench: the blocks measured on transistors, then the statistical model's figures."""
import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")                 # signoff gives a command one core
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from toril import cost, model, offset, progress, rtlcal, spicerun  # noqa: E402

# ---- inputs ------------------------------------------------------------------------------------------

SEEDS = range(1, 241)       # ten groups of 24 comparators
PLOTS = ROOT / "doc" / "plots"


def corner_of(name):
    """{name, vdd, temp, rfac, cfac, wscale} from signoff's environment, or by hand from the locked corners."""
    if os.environ.get("SIGNOFF_DIR"):
        env = os.environ
        temp = env.get("SIGNOFF_TEMP") or re.search(r"^\.temp\s+(\S+)", Path(env["SIGNOFF_HEADER"]).read_text(),
                                                       re.M).group(1)
        return {"name": env["SIGNOFF_CORNER"], "vdd": float(env["SIGNOFF_VDD"]), "temp": float(temp),
                "rfac": float(env.get("SIGNOFF_RFAC", "1")), "cfac": float(env.get("SIGNOFF_CFAC", "1")),
                "wscale": float(env.get("SIGNOFF_WSCALE", "1"))}
    c = spicerun.corners()[name]
    p = c.get("params", {})
    return {"name": name, "vdd": float(c["vdd"]), "temp": float(c["temp"]), "rfac": float(p.get("rfac", 1)),
            "cfac": float(p.get("cfac", 1)), "wscale": float(p.get("wscale", 1))}


def inputs(args):
    """(folder, header text, cells text, corner)."""
    if os.environ.get("SIGNOFF_DIR"):
        return (Path(os.environ["SIGNOFF_DIR"]) / "model_run", Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text(), corner_of(None))
    import blocks as blocks_bench
    over = {"wscale": args.wscale} if args.wscale else {}
    tag = f"-wscale{args.wscale:g}" if args.wscale else ""
    folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"model-{args.corner}{tag}"
    corner = corner_of(args.corner)
    corner.update(over)
    return folder, spicerun.header(args.corner, over), blocks_bench.cells_text(), corner


# ---- figures -----------------------------------------------------------------------------------------

def model_for_lane(blocks, states, symbol_times, t, trips, aggressors=None, arrangement="fext", layout="shielded"):
    """toril.model.model_for_lane: the model on the lane's own symbols (and its neighbours', where given)."""
    return model.model_for_lane(blocks, states, symbol_times, t, trips, aggressors, arrangement, layout)


def figures(r):
    ui = model.UI
    return [
        ("eye_height_mv", r["eye_height"] * 1e3),
        ("hold_ps", r["hold"] * 1e12), ("hold_ui", r["hold"] / ui),
        ("setup_ps", r["setup"] * 1e12), ("setup_ui", r["setup"] / ui),
        ("divider_ps", r["divider"] * 1e12), ("divider_ui", r["divider"] / ui),
        ("hold_race_ps", r["hold_race"] * 1e12), ("hold_race_ui", r["hold_race"] / ui),
        ("win_need_ps", r["rx"]["win_need"] * 1e12),
        *(() if r["race"] is None else (("race_ps", r["race"] * 1e12), ("race_ui", r["race"] / ui))),
        ("race_skew_ps", r["race_skew"] * 1e12), ("race_switched", r["race_switched"]),
        ("eye_closed", int(r["eye_closed"])),
        ("race_at_limit_ps", r["race_limit"] * 1e12), ("race_limit_offset_mv", r["race_limit_r"] * 1e3),
        ("timing_margin_alone_ps", r["timing_margin"] * 1e12), ("timing_margin_alone_ui", r["timing_margin"] / ui),
        ("shortest_decision_ps", r["t_det_min"] * 1e12), ("shortest_interval_ps", r["t_short"] * 1e12),
        ("raw_offset_sigma_mv", r["raw_offset_sigma"] * 1e3),
        ("residual_offset_max_mv", r["residual_offset_max"] * 1e3),
        ("raw_offset_cal_sigma_mv", r["raw_offset_cal_sigma"] * 1e3),
        ("residual_full_max_mv", r["residual_full_max"] * 1e3),
        ("residual_half_max_mv", r["residual_half_max"] * 1e3),
        (f"residual_offset_max_{r['first_samples']}_mv", r["residual_offset_max_first"] * 1e3),
        ("cal_code_max", r["cal_code_max"]),
        ("timing_margin_r_limit_ps", r["timing_margin_limit"] * 1e12),
        ("timing_margin_r_limit_ui", r["timing_margin_limit"] / ui),
        ("r_limit_offset_mv", r["race_limit_r"] * 1e3),
        ("cal_time_us", r["cal_time"] * 1e6), ("cal_cycles", r["cal_cycles"]), ("cal_flagged", r["cal_flagged"]),
        ("isi_span_ui", r["isi_span"]), ("latency_ps", r["latency"] * 1e12),
        ("q_used", model.Q_BER), ("rj_ps", model.RJ * 1e12), ("samples", r["samples"]),
        *bundle_figures(r["bundle"]),
    ]


CASES = (("fext", "xtalk_fext"), ("fext_dense", "xtalk_fext_dense"), ("next", "xtalk_next"))


def bundle_figures(b):
    """The victim between two neighbours (toril.model.with_neighbours): crosstalk on each comparator's
    difference, both neighbours summed at the worst phase and bits; the eye and the timing margin at 1e-12 with
    the crosstalk as a bound at every crossing; the false-winner race with 8 mV and the crosstalk; the code
    against three NRZ lines. timing_margin_ui is the specification's timing row among FEXT neighbours. No
    supply path is modelled (supply_path_modelled = 0)."""
    if not b:
        return []
    ui = model.UI
    out = [("supply_path_modelled", 0)]
    for key, name in CASES:
        x = b[key]
        out += [(f"{name}_{c}_mv", v * 1e3) for c, v in zip(model.COMPARATORS, x["xtalk"])]
        out += [(f"{name}_mv", x["xtalk_peak"] * 1e3), (f"{name}_delta_ps", x["delta"] * 1e12)]
    fext, dense, near = b["fext"], b["fext_dense"], b["next"]
    out += [
        ("eye_height_fext_mv", fext["eye_height"] * 1e3), ("eye_height_fext_own_mv", fext["eye_own"] * 1e3),
        ("eye_height_fext_dense_mv", dense["eye_height"] * 1e3), ("eye_height_next_mv", near["eye_height"] * 1e3),
        ("setup_fext_ps", fext["setup"] * 1e12), ("divider_fext_ps", fext["divider"] * 1e12),
        ("hold_race_fext_ps", fext["hold_race"] * 1e12), ("shortest_interval_fext_ps", fext["t_short"] * 1e12),
        ("eye_closed_fext", int(fext["eye_closed"])),
        ("timing_margin_ps", fext["timing_margin"] * 1e12), ("timing_margin_ui", fext["timing_margin"] / ui),
        ("setup_next_ps", near["setup"] * 1e12), ("shortest_interval_next_ps", near["t_short"] * 1e12),
        ("eye_closed_next", int(near["eye_closed"])),
        ("timing_margin_next_ps", near["timing_margin"] * 1e12), ("timing_margin_next_ui", near["timing_margin"] / ui),
        ("timing_margin_fext_dense_ps", dense["timing_margin"] * 1e12),
        ("timing_margin_fext_dense_ui", dense["timing_margin"] / ui),
    ]
    if "race" in fext:
        out += [("false_winner_race_ps", fext["race"] * 1e12), ("false_winner_switched", fext["race_switched"]),
                ("false_winner_margin_ps", fext["false_winner_margin"] * 1e12)]
    for layout in model.LAYOUTS:
        n = b["nrz"][layout]
        out += [(f"xtalk_code_{layout}_mv", float(max(n["code"])) * 1e3),
                (f"xtalk_nrz_{layout}_mv", float(max(n["nrz"])) * 1e3)]
    return out


# ---- the run -----------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="TORIL statistical model bench",
                                 epilog="Every figure is the model's, never a measured rate.")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", help="run folder (by hand; default build/run/model-CORNER)")
    ap.add_argument("--wscale", type=float, help="by hand: the wire-load multiple instead of the corner's")
    ap.add_argument("--blocks", help="by hand, development only: a blocks.json instead of the measurement")
    ap.add_argument("--plots", action="store_true", help="by hand: write doc/plots/model_eye_CORNER.png and "
                                                         "bathtub_CORNER.png")
    ap.add_argument("--xtalk-plot", action="store_true", help="by hand: write doc/plots/xtalk_code_vs_nrz.png")
    args = ap.parse_args(argv)
    if args.blocks and os.environ.get("SIGNOFF_DIR"):
        print("model: --blocks is for development only, never under signoff", file=sys.stderr)
        return 1
    t0 = time.process_time()
    try:
        folder, header, cells, corner = inputs(args)
        progress.start("model", progress.corner_tag(corner["name"], corner["wscale"]))
        if args.blocks:
            blocks = json.loads(Path(args.blocks).read_text())
        else:
            import blocks as blocks_bench
            progress.phase("blocks")
            blocks = blocks_bench.measure(folder / "blocks", header, cells, corner)
            (folder / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
        t1 = time.process_time()
        progress.phase("model and calibration")
        _, body = offset.subckt(cells, "cmp")
        r = model.run(blocks, body, rtlcal.run, seeds=SEEDS, folder=folder / "rtlcal")
        if args.plots:
            run = "run: python3 bench/model.py " + " ".join(argv if argv is not None else sys.argv[1:])
            model.plot_eye(r, PLOTS / f"model_eye_{corner['name']}.png", corner["name"], run)
            model.plot_bathtub(r, PLOTS / f"bathtub_{corner['name']}.png", corner["name"], run)
        if args.xtalk_plot:
            run = "run: python3 bench/model.py " + " ".join(argv if argv is not None else sys.argv[1:])
            model.plot_code_vs_nrz(r["bundle"]["nrz"], PLOTS / "xtalk_code_vs_nrz.png", corner["name"], run)
    except (RuntimeError, ValueError, KeyError, OSError) as err:
        print(f"model: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    t2 = time.process_time()
    if r["bundle"]:
        print("model: the figures with neighbours take crosstalk through the channel only; the model carries no "
              "supply path", file=sys.stderr)
    if r["eye_closed"]:
        print("model: a transition never decides at the run's residual offsets (the eye is closed): the shortest "
              "decision interval is taken as zero and no race term is given", file=sys.stderr)
    for name, value in figures(r):
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    spice_cpu = sum(blocks.get("cpu_s", {}).values()) if isinstance(blocks.get("cpu_s"), dict) else 0.0
    print(f"blocks_source = {0 if args.blocks else 1}")
    print(f"blocks_spice_cpu_s = {spice_cpu:.1f}")
    print(f"model_cpu_s = {t2 - t1:.1f}")
    print(f"python_cpu_s = {t2 - t0:.1f}")
    return 0


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
