# ======================================================================================================
# crossings.py: each block's short bench at the crossed corners
# ======================================================================================================
"""Each block's shortest bench at the crossed corners of toril/crossings.py, figures to doc/crossings.md.

A bench that exits non-zero, or whose figures miss the bounds below, is listed as failed, and the script
then exits 1.
"""
import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import spicerun  # noqa: E402
from toril.crossings import CROSSINGS  # noqa: E402

PY = sys.executable

# block, command (the corner is appended as --corner NAME), bounds {figure: (min, max)} and the figures shown.
# A bench's own exit code is a criterion too, because each one exits 1 on its own failure checks.
# ---- benches and their bounds -----------------------------------------------------------------------

BENCHES = [
    # 6.4 GHz duty-cycle error <= 2 ps (TORIL lane architecture, Transistor blocks)
    ("txck", ["-m", "toril.spicerun", "bench/txck_char.sp"],
     {"dcd_ck6g4_ps": (-2, 2), "dcd_ck6g4b_ps": (-2, 2)},
     ["d6r_ps", "d6f_ps", "skew6_r_ps", "skew6_f_ps"]),
    # de and do stable >= 30 ps either side of each ck6g4 fall (TORIL lane architecture, Transistor blocks)
    ("txck, ser, enc", ["bench/enc_window.py"],
     {"tx_bit_errors": (0, 0), "de_setup_ps": (30, None), "de_hold_ps": (30, None), "do_setup_ps": (30, None),
      "do_hold_ps": (30, None)},
     ["enc_loop_slack_ps", "enc_out_skew_ps", "power_mw"]),
    # V_H - V_L is judged by the lane's eye (>= 75 mV): reported only
    ("drv, bias_tx, term", ["-m", "toril.spicerun", "bench/drv_dc.sp"], {},
     ["v_hl_mv_a", "v_hl_mv_b", "v_hl_mv_c", "v_rs_mv_a", "headroom_src_mv_a", "headroom_snk_mv_a",
      "p_static_uw_a"]),
    # delay <= 20 ps at 75 mV overdrive, spread <= 4 ps, <= 0.35 mW (TORIL lane architecture, Transistor
    # blocks), and every case decides
    ("cmp", ["-m", "toril.spicerun", "bench/cmp_delay.sp"],
     {"cmp_delay_ps": (None, 20), "cmp_delay_spread_ps": (None, 4), "cmp_bad_cases": (0, 0),
      "cmp_power_mw": (None, 0.35)},
     ["cmp_delay_min_ps"]),
    # reported only (its use is judged in cmp's and tdd's benches)
    ("bias_rx", ["-m", "toril.spicerun", "bench/bias_rx.sp"], {},
     ["dbias_v", "dbias_err_mv", "cbias_v", "cbias_ua_cell", "vcal_v", "bias_rx_power_mw"]),
    # rck width 15..22 ps (tdd's design window, and the own row rclk_width_divider <= 22), every pulse and
    # toggle, rdat right, no pulse in hold, no two winners, sampling edge 17.9..37 ps after rdat (the own rows)
    ("wta, tdd, sdly", ["-m", "toril.spicerun", "bench/tdd_pulse.sp"],
     {"rck_width_min_ps": (15, None), "rck_width_max_ps": (None, 22), "rdat_errors": (0, 0),
      "rck_pulses": (11, 11), "rck_pulses_in_hold": (0, 0), "div_toggles": (11, 11), "cw_pulses": (6, 6),
      "ccw_pulses": (5, 5), "wta_overlap_ps": (0, 0), "sample_min_ps": (17.9, None), "sample_max_ps": (None, 37)},
     ["rdat_settle_ps", "wta_set_ps", "tdd_d_ps", "sdly_delay_ps", "rckd_low_min_ps"]),
    # toggles on the lane's pulses (rckd low 15..22 ps, UI 56 and 78 ps): bench/div_char.sp cut to its nominal and
    # lane cases, because its 72 sweep cases cost about 20 CPU minutes a corner (the sweep's figures are those
    # of the locked corners)
    ("div", ["-m", "toril.spicerun", "build/run/crossings/div_char_lane.sp"],
     {"div_lane_cases_failed": (0, 0)},
     ["div_clk_q_rise_ps", "div_clk_q_fall_ps", "div_power_uw"]),
    # the timing table of TORIL lane architecture, Receive decoding and timing. The sampling edge 25 ps after
    # rdat settles and the shortest UI 56 ps, each side keeping 15.6 ps, give setup <= 25 - 15.6 = 9.4 ps and
    # hold <= 56 - 25 - 15.6 = 15.4 ps
    ("des", ["-m", "toril.spicerun", "bench/des_latch.sp"],
     {"des_setup_ps": (None, 9.4), "des_hold_ps": (None, 15.4)},
     ["des_window_ps"]),
    # 0 bit errors, and q0..q7 change only after rck1g6 falls, within 250 ps (the own row q_after_rck1g6_fall)
    ("div, des (PRBS)", ["bench/rx_back_check.py"],
     {"rx_back_bit_errors": (0, 0), "rx_back_q_changes_off_fall": (0, 0), "rx_back_q_delay_max_ps": (None, 250)},
     ["rx_back_bits", "rx_back_q_delay_min_ps", "rckd_low_ps", "power_mw"]),
]

# figures a bench is known to misread at some corners: name, test, remark shown beside the figure
REMARKS = [("enc_out_skew_ps", lambda v: v > 78.125 / 2, "wrapped by one UI, doc/notes/093")]

# notes on a block's known misses, shown beside a failed row
MISS_NOTES = {"cmp": "the cell's delay and spread, doc/notes/083 and 091"}


# cuts of bench/div_char.sp that leave the nominal and the lane's cases: (first line kept out, first line kept again)
DIV_CUTS = [("* high-pulse cases", "* the lane's cases: rckd"),
            ("* per group:", "* the lane's cases: the same"),
            ("let div_min_pulse_ps = minw_p", "quit")]


# ---- runs -------------------------------------------------------------------------------------------

def div_lane_deck():
    """bench/div_char.sp without its three sweep groups, written to build/run/crossings/div_char_lane.sp."""
    text = (ROOT / "bench" / "div_char.sp").read_text()
    for first, again in DIV_CUTS:
        a = text.find("\n" + first)
        b = text.find("\n" + again, a + 1)
        if a < 0 or b < 0:
            raise SystemExit(f"bench/div_char.sp changed: no '{first}' ... '{again}' to cut")
        text = text[:a + 1] + text[b + 1:]
    path = ROOT / "build" / "run" / "crossings" / "div_char_lane.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* bench/div_char.sp, nominal and lane cases only (written by bench/crossings.py)\n" + text)


def folder_name(block, args, corner):
    """build/run/crossings/BENCH-CORNER (the script benches keep their own build/run/NAME-CORNER)."""
    return ROOT / "build" / "run" / "crossings" / f"{Path(args[-1]).stem}-{corner}"


def record(args, corner):
    """The record of a bench's last run at a corner (build/run/crossings/STEM-CORNER.json): the table is made
    from these, so a run of some blocks (--blocks) keeps the other rows of the last full run."""
    return ROOT / "build" / "run" / "crossings" / f"{Path(args[-1]).stem}-{corner}.json"


def run(block, args, corner):
    cmd = [PY, *args, "--corner", corner]
    if args[0] == "-m":
        cmd += ["--out", str(folder_name(block, args, corner))]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    result = {"code": proc.returncode, "figures": spicerun.values(proc.stdout),
              "tail": (proc.stdout + proc.stderr)[-600:]}
    path = record(args, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return result


# ---- judgement --------------------------------------------------------------------------------------

def judge(code, figures, bounds):
    misses = [] if code == 0 else [f"exit {code}"]
    for name, (low, high) in bounds.items():
        if name not in figures:
            misses.append(f"{name} missing")
        elif (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            misses.append(f"{name} = {figures[name]:.4g}")
    return misses


def remark(name, value):
    return "".join(f" ({text})" for n, test, text in REMARKS if n == name and test(value))


def bound_text(low, high):
    if low is not None and high is not None:
        return f"= {low:g}" if low == high else f"{low:g}..{high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def main(argv=None):
    ap = argparse.ArgumentParser(description="the blocks' short benches at the crossed corners")
    ap.add_argument("--corners", default=",".join(c["name"] for c in CROSSINGS))
    ap.add_argument("--blocks", help="comma-separated bench stems (e.g. div_char_lane,des_latch); default all")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default="doc/crossings.md")
    ap.add_argument("--report-only", action="store_true", help="run nothing: write the table from the last runs")
    args = ap.parse_args(argv)
    corners = args.corners.split(",")
    known = spicerun.corners()
    for c in corners:
        if c not in known:
            ap.error(f"no such corner: {c}")
    benches = BENCHES
    if args.blocks:
        wanted = args.blocks.split(",")
        benches = [b for b in BENCHES if Path(b[1][-1]).stem in wanted]
    jobs = [] if args.report_only else [(b, a, bounds, shown, c) for c in corners for b, a, bounds, shown in benches]
    if any("div_char_lane" in a[-1] for b, a, bounds, shown in benches):
        div_lane_deck()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda j: run(j[0], j[1], j[4]), jobs))
    lines = ["<!-- generated by bench/crossings.py; do not edit -->",
             "# TORIL blocks at the crossed corners", "",
             "## 1. Crossings", "",
             "Each block's short bench at the crossings beyond the five locked corners (schematic, transistors), "
             "made by `python3 bench/crossings.py` (each row from the last run of that bench at that crossing). "
             "The lane's own crossing of the TX and RX supplies is run elsewhere.", "",
             "| crossing | process | vdd (V) | temp (C) | rfac | cfac |", "|---|---|---|---|---|---|"]
    for c in corners:
        k = known[c]
        lines.append(f"| {c} | {k['process']} | {k['vdd']} | {k['temp']} | {k['params']['rfac']} "
                     f"| {k['params']['cfac']} |")
    lines += ["", "## 2. Pass criteria", "",
              "A bench passes when it exits 0 (its own checks) and every bounded figure is inside its bound.", "",
              "| block | bench | bounds |", "|---|---|---|"]
    for block, bench_args, bounds, shown in BENCHES:
        text = ", ".join(f"{k} {bound_text(*v)}" for k, v in bounds.items()) or "reported only"
        name = ("`bench/div_char.sp`, its nominal and lane cases" if "div_char_lane" in bench_args[-1]
                else f"`{bench_args[-1]}`")
        lines.append(f"| {block} | {name} | {text} |")
    lines += ["", "## 3. Results", "", "| crossing | block | result | figures |", "|---|---|---|---|"]
    failed = 0
    table = [(b, a, bounds, shown, c) for c in corners for b, a, bounds, shown in BENCHES]
    for block, bench_args, bounds, shown, corner in table:
        path = record(bench_args, corner)
        if not path.exists():
            lines.append(f"| {corner} | {block} | not run | |")
            failed += 1
            continue
        result = json.loads(path.read_text())
        code, figures, tail = result["code"], result["figures"], result["tail"]
        misses = judge(code, figures, bounds)
        failed += bool(misses)
        names = list(bounds) + [n for n in shown if n not in bounds]
        text = ", ".join(f"{k} {figures[k]:.4g}" + remark(k, figures[k]) for k in names if k in figures)
        result_text = "; ".join(misses) + (f" ({MISS_NOTES[block]})" if misses and block in MISS_NOTES else "")
        lines.append(f"| {corner} | {block} | {result_text or 'pass'} | {text} |")
        print(f"{corner:12s} {block:22s} {'; '.join(misses) or 'pass'}")
        if misses:
            print("    " + tail.strip().replace("\n", "\n    "))
    lines += ["", f"{failed} of {len(table)} runs miss a criterion (or were not run)."]
    Path(ROOT / args.out).write_text("\n".join(lines) + "\n")
    print(f"crossing_runs = {len(table)}")
    print(f"crossing_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
