# ======================================================================================================
# offset.py: comparator mismatch run at one corner
# ======================================================================================================
"""Comparator offset bench (signoff command bench `offset`; by hand: python3 bench/offset.py --corner tt).

One comparator on its own bias_rx (iin = 20 uA), out loaded by the wta's gates (two 2-fin rvt inverters).
Sample k sets delvtrand on every transistor of cmp from numpy's default_rng(k); bias_rx stays nominal. Every
figure comes from DC operating points, one ngspice run for the corner's temperature and one for the other end
of 0..105 C, each stepping through the samples with alter.

Crossing common modes come from the driver's levels (spice/drv.sp): rs = 0.32 vdd + 5 mV, V_H = rs + 100 mV *
rfac, V_L = rs - 50 mV * rfac. A full transition crosses at (V_H + V_L) / 2, a half transition at V_L.

Trip points are read through the pads with cal = 0: a servo sets inp - inn = 10 (vdd / 2 - out), so at the
operating point inp - inn is the trip point within (out - vdd / 2) / gain. The trip points at +63 and -63 come
from one dc sweep of ph that starts at code 0 and moves the trim lines straight to the end codes (an operating
point from scratch there takes up to a minute or fails), with dif swept in 2 mV steps through each crossing of out
through vdd / 2 (interpolated; 0.14 mV from a 1 mV sweep on three samples at tt). The calibration search runs in
the deck with cal = 1 (inputs on vcal) and the pads at the full crossing level (far transmitter on); toril.offset
replays it on the reads printed. With the pads at 0 V (far transmitter unpowered; floating pads settle there too,
through rshunt and the switches' leakage) the deck reads the start code and the two codes either side of the
toggle found; where any of them differs from the read with the far transmitter on, the search runs again with the
pads at 0 V. cal_far_tx_off_reads_differ counts those samples, cal_far_tx_off_code_diff is the largest difference
of the codes found (LSB).
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import junction, offset, spicerun  # noqa: E402

CELLS = ["cmp", "bias_rx"]
SAMPLES = 100
IIN = 20e-6
SERVO_GAIN = 10
LOCK_MV = 50.0
OPTIONS = ".options rshunt=1e9"
RS_RATIO, RS_OFFSET = 0.32, 5e-3
SWING_HIGH, SWING_LOW = 0.100, 0.050
TEMP_ENDS = (0.0, 105.0)


def crossing_levels(vdd, rfac):
    rs = RS_RATIO * vdd + RS_OFFSET
    return {"full": rs + (SWING_HIGH - SWING_LOW) * rfac / 2, "half": rs - SWING_LOW * rfac}


def cells_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS)


def fixture():
    """Bias, code bus, servo and the comparator; every control is a source the control block alters."""
    lines = [OPTIONS,
             "vdd vdd 0 {vdd}",
             "vhalf half 0 {vdd/2}",
             "vgain gain 0 0",
             "vcm cm 0 0",
             "vcalc calc 0 0",
             "vcode code 0 0",
             f"iin vdd iin {IIN:g}",
             "xb vdd 0 iin cbias dbias vcal bias_rx"]
    lines += ["vph ph 0 0",
              f"Bwt wt 0 V = pwl(v(ph),{path_table(1)})",
              f"Bwb wb 0 V = pwl(v(ph),{path_table(2)})",
              f"Bdif dif 0 V = pwl(v(ph),{path_table(0)})"]
    top, bottom = offset.code_lines(offset.MAX_CODE), offset.code_lines(-offset.MAX_CODE)
    for j, name in enumerate(["t0", "t1", "t2", "t3", "t4", "t5", "sg"]):
        table = ",".join(f"{c},{offset.code_lines(c)[j]}" for c in range(-offset.MAX_CODE, offset.MAX_CODE + 1))
        lines.append(f"B{name} {name} 0 V = {{vdd}}*(pwl(v(code),{table})*(1 - v(wt) - v(wb))"
                     f" + {top[j]}*v(wt) + {bottom[j]}*v(wb))")
    lines += ["Bp pp 0 V = v(cm) + 0.5*v(gain)*(v(half) - v(out)) + 0.5*v(dif)",
              "Bn pn 0 V = v(cm) - 0.5*v(gain)*(v(half) - v(out)) - 0.5*v(dif)",
              "xc vdd 0 pp pn calc vcal t0 t1 t2 t3 t4 t5 sg cbias out cmp",
              "Nla z out 0 0 nmos_rvt nfin=2 m=2",
              "Nlb z out vdd vdd pmos_rvt nfin=2 m=2"]
    return junction.annotate("\n".join(lines)) + "\n"


# End-code path (one dc sweep of ph, from a converged point at code 0): the lines move straight to the +63
# levels (weight wt), dif sweeps up, the lines move to the -63 levels (wb), dif sweeps down. Operating points
# from scratch at large positive codes take 13-54 s or fail (doc/notes/081-offset-end-code-path.md).
RAMP = 8
END_STEP = 2e-3
END_LOW, END_HIGH = -0.06, 0.25
TOP_SWEEP = (RAMP, RAMP + round((END_HIGH - END_LOW) / END_STEP))
BOTTOM_SWEEP = (TOP_SWEEP[1] + RAMP, TOP_SWEEP[1] + RAMP + round((END_HIGH - END_LOW) / END_STEP))


def path_table(column):
    """pwl table over ph of dif (0), wt (1) or wb (2)."""
    knots = [(0, END_LOW, 0, 0), (TOP_SWEEP[0], END_LOW, 1, 0), (TOP_SWEEP[1], END_HIGH, 1, 0),
             (BOTTOM_SWEEP[0], -END_LOW, 0, 1), (BOTTOM_SWEEP[1], -END_HIGH, 0, 1)]
    return ",".join(f"{k[0]},{k[column + 1]:g}" for k in knots)


def end_sweep(k, cm):
    """Trip points at +63 and -63 from the end-code path, printed as trip lines (out = vdd / 2 at a crossing)."""
    lines = ["alter vcalc dc = 0", "alter vgain dc = 0", f"alter vcm dc = {cm:.6f}", "alter vcode dc = 0",
             f"dc vph 0 {BOTTOM_SWEEP[1]} 1"]
    for tag, (a, b), start, step in (("top", TOP_SWEEP, END_LOW, END_STEP),
                                     ("bottom", BOTTOM_SWEEP, -END_LOW, -END_STEP)):
        code = offset.MAX_CODE if tag == "top" else -offset.MAX_CODE
        lines += [f"meas dc ph_{tag} when v(out)=v(half) from={a} to={b}",
                  f"let tv = ({start} + (ph_{tag} - {a})*({step}))*1e3", "let ov = v(half)[0]",
                  f"echo \"trip {k} {tag} $&tv $&ov {code}\""]
    return lines + ["destroy all"]


def sample_alters(body, seed):
    return [f"alter @n.xc.{name.lower()}[delvtrand] = {value:.6e}"
            for name, value in offset.draw(body, seed).items()]


def trip_op(k, tag, cm, code):
    """Servo operating point: prints `trip k tag trip_mv out_v code`."""
    return [f"alter vcalc dc = 0", f"alter vgain dc = {SERVO_GAIN}", f"alter vcm dc = {cm:.6f}",
            f"alter vcode dc = {code}", "op",
            "let tv = (v(pp) - v(pn))*1e3", "let ov = v(out)",
            f"echo \"trip {k} {tag} $&tv $&ov {code}\"", "destroy all"]


def search(k, state, pads, vdd):
    """The calibration search with cal = 1, every read printed as `read k state code level`; leaves $code."""
    half = vdd / 2
    return [f"alter vgain dc = 0", f"alter vcalc dc = {vdd}", f"alter vcm dc = {pads:.6f}",
            "alter vcode dc = 0", "op", "let rv = v(out)", "set rv = \"$&rv\"", "destroy all",
            "set start = 0", f"if $rv > {half}", "  set start = 1", "end",
            f"echo \"read {k} {state} 0 $start\"",
            "set step = -1", "if $start = 1", "  set step = 1", "end",
            "set code = 0", "set done = 0",
            "while $done = 0",
            "  let nc = $code + ($step)", "  set code = \"$&nc\"",
            "  alter vcode dc = $code", "  op",
            "  let rv = v(out)", "  set rv = \"$&rv\"", "  destroy all",
            "  set rd = 0", f"  if $rv > {half}", "    set rd = 1", "  end",
            f"  echo \"read {k} {state} $code $rd\"",
            "  if $rd <> $start", "    set done = 1", "  end",
            f"  if abs($code) >= {offset.MAX_CODE}", "    set done = 1", "  end",
            "end"]


def off_check(k, vdd):
    """Reads with the pads at 0 V at the start code and the codes either side of the toggle found; where one
    differs from the read with the far transmitter on, the whole search is run again with the pads at 0 V."""
    half = vdd / 2
    lines = ["set rfon = $rd", f"alter vgain dc = 0", f"alter vcalc dc = {vdd}", "alter vcm dc = 0",
             "let bc = $found - ($back)", "set before = \"$&bc\"", "set differ = 0"]
    for code, expect in (("0", "$start"), ("$before", "$start"), ("$found", "$rfon")):
        lines += [f"alter vcode dc = {code}", "op", "let rv = v(out)", "set rv = \"$&rv\"", "destroy all",
                  "set rd = 0", f"if $rv > {half}", "  set rd = 1", "end", f"echo \"read {k} off {code} $rd\"",
                  f"if $rd <> {expect}", "  set differ = 1", "end"]
    return lines + ["if $differ = 1"] + ["  " + line for line in search(k, "rerun", 0.0, vdd)] + ["end"]


def search_control(body, samples, levels, vdd):
    lines = []
    for k in range(1, samples + 1):
        lines += [f"* sample {k}"] + sample_alters(body, k)
        lines += search(k, "on", levels["full"], vdd) + ["set found = $code", "set back = $step"]
        lines += off_check(k, vdd)
        lines += trip_op(k, "raw_full", levels["full"], "0")
        lines += trip_op(k, "raw_half", levels["half"], "0")
        lines += end_sweep(k, levels["full"])
        lines += trip_op(k, "res_full", levels["full"], "$found")
        lines += trip_op(k, "res_half", levels["half"], "$found")
        lines += ["let bc = $found - ($back)", "set before = \"$&bc\""]
        lines += trip_op(k, "before", levels["full"], "$before")
    return lines


def drift_control(body, found, levels, vdd):
    lines = []
    for k, code in found.items():
        lines += [f"* sample {k}"] + sample_alters(body, k)
        lines += trip_op(k, "drift_full", levels["full"], str(code))
        lines += trip_op(k, "drift_half", levels["half"], str(code))
    return lines


def deck(control):
    return ("* comparator offset bench\n.include header.spice\n.include cells.spice\n" + fixture()
            + ".control\nset noaskquit\nop\nlet vc = v(vcal)\necho \"vcal_v = $&vc\"\ndestroy all\n"
            + "\n".join(control) + "\necho \"offset_run_done = 1\"\nquit\n.endc\n.end\n")


def done(log):
    if "offset_run_done = 1" not in log:
        raise RuntimeError("ngspice did not reach the end of its control block")


def main(argv=None):
    ap = argparse.ArgumentParser(description="comparator offset bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--out", help="run folder (by hand; default build/run/offset-CORNER)")
    ap.add_argument("--analyse-only", action="store_true", help="by hand: measure the logs of the last run")
    args = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "offset_run"
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        rfac = float(os.environ.get("SIGNOFF_RFAC", "1"))
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"offset-{args.corner}"
        corner = spicerun.corners()[args.corner]
        header = spicerun.header(args.corner)
        vdd, temp = float(corner["vdd"]), float(corner["temp"])
        rfac = float(corner.get("params", {}).get("rfac", 1))
    if not re.search(r"^\.temp\s", header, re.M):
        print("offset: the header has no .temp line", file=sys.stderr)
        return 1
    other = max(TEMP_ENDS, key=lambda t: abs(t - temp))
    levels = crossing_levels(vdd, rfac)
    cells = cells_text()
    _, body = offset.subckt(cells, "cmp")
    n = args.samples
    t0 = os.times()
    try:
        if args.analyse_only:
            log = (folder / "search" / "run.log").read_text()
        else:
            log = spicerun.run_deck(deck(search_control(body, n, levels, vdd)), folder / "search",
                                    header_text=header, extra_files={"cells.spice": cells})
        done(log)
        reads, trips, _ = offset.parse_log(log, n, ["raw_full", "raw_half", "top", "bottom", "res_full",
                                                    "res_half", "before"], vdd / 2, LOCK_MV * 1e-3)
        found, flags = offset.replay(reads, n, "on")
        off_found, off_differs = offset.far_end_off(reads, n, found)
        drift_header = re.sub(r"^\.temp\s.*$", f".temp {other:g}", header, flags=re.M)
        if args.analyse_only:
            log2 = (folder / "drift" / "run.log").read_text()
        else:
            log2 = spicerun.run_deck(deck(drift_control(body, {k + 1: int(c) for k, c in enumerate(found)},
                                                        levels, vdd)),
                                     folder / "drift", header_text=drift_header, extra_files={"cells.spice": cells})
        done(log2)
        _, drift, drift_codes = offset.parse_log(log2, n, ["drift_full", "drift_half"], vdd / 2, LOCK_MV * 1e-3)
    except (RuntimeError, ValueError) as err:
        print(f"offset: {err}", file=sys.stderr)
        return 1
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    if not np.array_equal(drift_codes["drift_full"], found):
        print("offset: the drift run did not use the codes found", file=sys.stderr)
        return 1

    raw = np.concatenate([trips["raw_full"], trips["raw_half"]])
    residual = np.concatenate([trips["res_full"], trips["res_half"]])
    drifted = np.concatenate([drift["drift_full"], drift["drift_half"]])
    ends = offset.trim_range(trips["raw_full"], trips["top"], trips["bottom"])
    lsb = offset.lsb(trips["top"], trips["bottom"])
    step = offset.last_step(found, trips["res_full"], trips["before"])
    step_error = np.abs(step - lsb)
    vcal = spicerun.values(log).get("vcal_v", float("nan"))

    res = {
        "samples": n,
        "seed_first": 1,
        "seed_last": n,
        "mismatch_sigma_2fin_mv": offset.SIGMA_2FIN * 1e3,
        "cm_full_crossing_v": levels["full"],
        "cm_half_crossing_v": levels["half"],
        "vcal_v": vcal,
        "raw_offset_mv": abs(offset.worst_abs(raw)[0]),
        "raw_offset_sigma_mv": float(np.std(trips["raw_full"])),
        "residual_offset_mv": abs(offset.worst_abs(residual)[0]),
        "residual_full_mv": abs(offset.worst_abs(trips["res_full"])[0]),
        "residual_half_mv": abs(offset.worst_abs(trips["res_half"])[0]),
        "trim_range_mv": float(np.min(ends)),
        "trim_lsb_mean_mv": float(np.mean(lsb)),
        "dac_step_error_mv": float(np.nanmax(step_error)) if np.any(np.isfinite(step_error)) else 0.0,
        "dac_step_max_mv": float(np.nanmax(np.abs(step))) if np.any(np.isfinite(step)) else 0.0,
        "cal_flagged": int(np.sum(flags)),
        "cal_code_max": int(np.max(np.abs(found))),
        "cal_far_tx_off_code_diff": int(np.max(np.abs(off_found - found))),
        "cal_far_tx_off_reads_differ": off_differs,
        "drift_temp_c": other,
        "residual_drift_mv": abs(offset.worst_abs(drifted)[0]),
        "sim_cpu_s": cpu,
    }
    print(f"offset: mismatch delvtrand ~ N(0, 12 mV * sqrt(2 / fins)), fins = nfin * nf * m, on every "
          f"transistor of cmp; sample k from numpy default_rng(k), k = 1..{n}, in the cell's device order")
    for key, v in res.items():
        print(f"{key} = {v:.6g}" if isinstance(v, float) else f"{key} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
