# ======================================================================================================
# flow.py: the logic through ORFS, routed slack and DRC
# ======================================================================================================
"""Flow bench: the logic through the stock ORFS flow on asap7, then its routed timing and DRC."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import textwrap
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import cost, progress  # noqa: E402

FLOW = ROOT / "flow"
STEPS = ["1_1_yosys_canonicalize", "1_2_yosys", "1_synth", "2_1_floorplan", "2_2_floorplan_macro",
         "2_3_floorplan_tapcell", "2_4_floorplan_pdn", "3_1_place_gp_skip_io", "3_2_place_iop",
         "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route",
         "5_3_fillcell", "6_1_fill", "6_1_merge", "6_report", "generate_abstract"]
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec", re.M)
CPU = re.compile(r"^Elapsed time: [\d:.]+\[h:\]min:sec\. CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)\s*$", re.M)


class BenchError(Exception):
    """A step that failed, or a report or figure that is missing or unparsed."""


# ---- readers (tests/test_flow.py) --------------------------------------------------------------------

def elapsed_s(text):
    """Wall seconds of an ORFS step log ("Elapsed time: [h:]m:s"); None when it has none."""
    found = ELAPSED.findall(text)
    if not found:
        return None
    hours, minutes, seconds = found[-1]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def cpu_s(text):
    """CPU seconds (user and system, every thread) of an ORFS step log; None when it has none."""
    found = CPU.findall(text)
    if not found:
        return None
    user, system = found[-1]
    return float(user) + float(system)


def drc_count(route_log, drc_report):
    """The router's last violation count; its final report must agree (one 'violation type' entry a
    marker). Raises BenchError when the log has no count or the two disagree."""
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise BenchError("5_2_route.log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type", drc_report, re.M | re.I))
    if listed != count:
        raise BenchError(f"the router's last count is {count} but 5_route_drc.rpt lists {listed}")
    return count


def timing_figures(text):
    """Figures of flow/final_timing.tcl: each corner's slacks, cells, flops and cell area."""
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    needed = ["setup_slack_slow_ps", "setup_slack_fast_ps", "hold_slack_slow_ps", "hold_slack_fast_ps",
              "cells", "flops", "cell_area_um2"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError("final_timing.tcl printed no " + ", ".join(missing))
    return figures


def synth_counts(stat, module):
    """Cells and flops of a module after synthesis (synth_stat.txt)."""
    top = stat.split(f"=== {module} ===", 1)
    if len(top) < 2:
        raise BenchError(f"synth_stat.txt has no {module} section")
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", top[1], re.M)
    if not cells:
        raise BenchError("synth_stat.txt gives no cell count")
    flops = sum(int(n) for n, name in re.findall(r"^\s*(\d+)\s+\S+\s+(DFF\w+|SDF\w+)\s*$", top[1], re.M))
    if flops == 0:
        raise BenchError("synth_stat.txt lists no flops")
    return int(cells.group(1)), flops


# ---- the flow ----------------------------------------------------------------------------------------

LANES = 8
PASSES = {"lane": "toril_lane", "top": "toril"}     # DESIGN_NICKNAME of flow/lane/config.mk, flow/config.mk


def folders(run, nickname):
    base = ("asap7", nickname, "base")
    return {kind: run.joinpath(kind, *base) for kind in ("logs", "reports", "results")}


def started_steps(run, seen):
    """The steps of both passes whose logs appeared since seen ((pass, step) pairs, updated), in flow order."""
    new = []
    for name, nickname in PASSES.items():
        logs = folders(run, nickname)["logs"]
        if logs.is_dir():
            for step in STEPS:
                if (name, step) not in seen and any(logs.glob(step + ".*log")):
                    seen.add((name, step))
                    new.append((name, step))
    return new


def watch(run, done, clock=time.monotonic):
    """Names each step of both passes on stderr as its log appears, and the step still running every
    progress.MOST_S."""
    seen, last = set(), None
    begun = said = clock()
    while not done.wait(10):
        steps = started_steps(run, seen)
        for name, step in steps:
            progress.phase(f"{name}: {step} running")
        now = clock()
        if steps:
            last, begun, said = steps[-1], now, now
        elif last and now - said >= progress.MOST_S:
            said = now
            progress.phase(f"{last[0]}: {last[1]} running, {(now - begun) / 60:.1f} min")


def run_flow(run, cores):
    for kind in ("logs", "reports", "results", "objects"):
        shutil.rmtree(run / kind, ignore_errors=True)
    env = dict(os.environ, NUM_CORES=str(cores))
    done = threading.Event()
    watcher = threading.Thread(target=watch, args=(run, done), daemon=True)
    watcher.start()
    start = time.monotonic()
    with open(run / "flow.log", "w") as out:
        code = subprocess.run([str(FLOW / "run.sh"), str(run)], stdout=out, stderr=subprocess.STDOUT,
                              env=env).returncode
    wall = time.monotonic() - start
    done.set()
    watcher.join()
    (run / "wall_s.txt").write_text(f"{wall:.1f}\n")
    if code != 0:
        raise BenchError(f"flow/run.sh exited {code} (see {run / 'flow.log'})")
    return wall


def library_lists(text):
    """{'WC': files, 'BC': files} from `make print-WC_NLDM_LIB_FILES print-BC_NLDM_LIB_FILES`."""
    lists = dict(re.findall(r"^(WC|BC)_NLDM_LIB_FILES: (.+)$", text, re.M))
    if set(lists) != {"WC", "BC"} or not all(v.strip() for v in lists.values()):
        raise BenchError("the platform's library lists could not be read (make print-WC_NLDM_LIB_FILES)")
    return lists


def platform_libraries(config, run):
    """The platform's own slow and fast lists, not the config's, so that a slip in the config's corners is timed
    truly."""
    libs = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={config}", f"WORK_HOME={run}",
                           "print-WC_NLDM_LIB_FILES", "print-BC_NLDM_LIB_FILES"], capture_output=True, text=True)
    if libs.returncode != 0:
        raise BenchError("make print-WC_NLDM_LIB_FILES failed")
    return library_lists(libs.stdout)


def final_timing(run):
    top, lane = folders(run, PASSES["top"])["results"], folders(run, PASSES["lane"])["results"]
    for folder in (top, lane):
        for name in ("6_final.v", "6_final.spef"):
            if not (folder / name).is_file():
                raise BenchError(f"the flow left no {folder.parent.parent.name}/{name}")
    lists = platform_libraries(FLOW / "config.mk", run)
    env = dict(os.environ, RESULTS_DIR=str(top), LANE_RESULTS_DIR=str(lane), TORIL_SDC=str(FLOW / "toril.sdc"),
               SLOW_LIB_FILES=lists["WC"], FAST_LIB_FILES=lists["BC"])
    command = ["sta", "-no_splash", "-exit", str(FLOW / "final_timing.tcl")]
    result = subprocess.run(command, cwd=run, env=env, capture_output=True, text=True)
    (run / "final_timing.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"final_timing.tcl exited {result.returncode} (see {run / 'final_timing.log'})")
    return timing_figures(result.stdout)


def plot(run, png, command):
    gds = folders(run, PASSES["top"])["results"] / "6_final.gds"
    if not gds.is_file():
        raise BenchError("the flow left no 6_final.gds")
    raw = run / "layout_raw.png"
    python = os.environ.get("PYTHON_EXE", "python3")
    code = subprocess.run([python, str(FLOW / "layout_plot.py"), str(gds), str(raw)]).returncode
    if code != 0 or not raw.is_file():
        raise BenchError("flow/layout_plot.py drew nothing")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    image = plt.imread(raw)
    height, width = image.shape[:2]
    figure, axes = plt.subplots(figsize=(6.4, 6.4 * height / width + 0.7), dpi=100)
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title("toril_logic, routed on asap7 (ORFS)\n" + textwrap.fill(command, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


# ---- the bench ---------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description=__doc__.splitlines()[0],
        epilog="Exits 1 when a step fails or a report or figure is missing or unparsed. --plot draws the routed "
               "GDS with flow/layout_plot.py, run by $PYTHON_EXE, which has klayout.")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run/flow")))
    # every core this process may use: the flow's routing dominates its time and scales with threads
    parser.add_argument("--cores", type=int,
                        default=int(os.environ.get("NUM_CORES", len(os.sched_getaffinity(0)))))
    parser.add_argument("--no-run", action="store_true", help="read the run folder of an earlier run")
    parser.add_argument("--plot", type=Path, help="draw the routed GDS into this PNG")
    args = parser.parse_args()
    progress.start("flow")
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    run = args.out.resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        if args.no_run:
            wall_file = run / "wall_s.txt"
            wall = float(wall_file.read_text()) if wall_file.is_file() else None
        else:
            progress.phase(f"running flow/run.sh in {run} at NUM_CORES {args.cores}")
            wall = run_flow(run, args.cores)
        errors = 0
        counts = {}
        for name, nickname in PASSES.items():
            paths = folders(run, nickname)
            route_log, drc_report = paths["logs"] / "5_2_route.log", paths["reports"] / "5_route_drc.rpt"
            stat = paths["reports"] / "synth_stat.txt"
            for needed in (route_log, drc_report, stat):
                if not needed.is_file():
                    raise BenchError(f"the flow left no {nickname}/{needed.name}")
            errors += drc_count(route_log.read_text(), drc_report.read_text())
            counts[name] = synth_counts(stat.read_text(), "lane_logic" if name == "lane" else "toril_logic")
        # the top counts each hardened lane as one cell
        synth_cells = counts["top"][0] - LANES + LANES * counts["lane"][0]
        synth_flops = counts["top"][1] + LANES * counts["lane"][1]
        progress.phase("timing the routed logic at both corners (flow/final_timing.tcl)")
        figures = final_timing(run)
        if args.plot:
            command = "python3 bench/flow.py " + " ".join(sys.argv[1:])
            plot(run, args.plot, command)
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ps = {min(figures['setup_slack_slow_ps'], figures['setup_slack_fast_ps']):.2f}")
    print(f"hold_slack_ps = {min(figures['hold_slack_slow_ps'], figures['hold_slack_fast_ps']):.2f}")
    print(f"drc_errors = {errors}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ps = {figures[f'setup_slack_{corner}_ps']:.2f}")
        print(f"hold_slack_{corner}_ps = {figures[f'hold_slack_{corner}_ps']:.2f}")
    print(f"synth_cells = {synth_cells}")
    print(f"synth_flops = {synth_flops}")
    print(f"cells = {int(figures['cells'])}")
    print(f"flops = {int(figures['flops'])}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    total_cpu = 0.0
    for name, nickname in PASSES.items():
        logs = folders(run, nickname)["logs"]
        pass_cpu = 0.0
        for step in STEPS:
            path = logs / f"{step}.log"
            text = path.read_text() if path.is_file() else ""
            seconds, cpu = elapsed_s(text), cpu_s(text)
            if seconds is not None:
                print(f"step_{name}_{step}_s = {seconds:.1f}")
            if cpu is not None:
                print(f"step_{name}_{step}_cpu_s = {cpu:.1f}")
                pass_cpu += cpu
        print(f"cpu_{name}_min = {pass_cpu / 60:.2f}")
        total_cpu += pass_cpu
    print(f"cpu_min = {total_cpu / 60:.2f}")
    if wall is not None:
        print(f"wall_min = {wall / 60:.2f}")
    return 0


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
