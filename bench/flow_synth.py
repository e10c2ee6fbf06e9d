# ======================================================================================================
# flow_synth.py: the logic synthesised by the flow, ideal-clock setup slack
# ======================================================================================================
"""Flow synthesis bench (signoff command bench `flow_synth`, no corners; by hand: python3 bench/flow_synth.py).

Recovery is left out of the timing because the reset nets are not buffered until placement. Exits 1 when
a step fails or a figure is missing or unparsed.
"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from toril import cost  # noqa: E402
from flow import FIGURE, BenchError, platform_libraries  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "synth" / "config.mk"
NICKNAME = "toril_synth"


# ---- synthesis and timing ---------------------------------------------------------------------------

def log(text):
    print(f"flow_synth: {text}", file=sys.stderr, flush=True)


def timing_figures(text):
    """Figures of flow/synth_timing.tcl; each once, all present."""
    found = FIGURE.findall(text)
    figures = {}
    for name, value in found:
        if name in figures:
            raise BenchError(f"synth_timing.tcl printed {name} twice")
        figures[name] = float(value)
    needed = ["setup_slack_slow_ps", "setup_slack_fast_ps", "cells", "flops"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError("synth_timing.tcl printed no " + ", ".join(missing))
    if figures["cells"] <= 0 or figures["flops"] <= 0:
        raise BenchError("the synthesised netlist has no cells or no flops")
    return figures


def make_synth(run):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}", "NUM_CORES=1",
               "synth"]
    with open(run / "flow.log", "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/run/flow_synth")))
    args = parser.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        print("flow_synth: FLOW_HOME is not set", file=sys.stderr)
        return 1
    run = args.out.resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        log(f"synthesising toril_logic (make synth, flow/synth/config.mk) in {run}")
        start = time.monotonic()
        if make_synth(run) != 0:
            raise BenchError(f"make synth failed (see {run / 'flow.log'})")
        wall = time.monotonic() - start
        netlist = run / "results" / "asap7" / NICKNAME / "base" / "1_2_yosys.v"
        if not netlist.is_file():
            raise BenchError("the flow left no 1_2_yosys.v")
        lists = platform_libraries(CONFIG, run)
        log("timing the synthesised logic at both corners, ideal clocks (flow/synth_timing.tcl)")
        env = dict(os.environ, NETLIST=str(netlist), TORIL_SDC=str(FLOW / "toril.sdc"),
                   SLOW_LIB_FILES=lists["WC"], FAST_LIB_FILES=lists["BC"])
        result = subprocess.run(["sta", "-no_splash", "-exit", str(FLOW / "synth_timing.tcl")], cwd=run, env=env,
                                capture_output=True, text=True)
        (run / "synth_timing.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"synth_timing.tcl exited {result.returncode} (see {run / 'synth_timing.log'})")
        figures = timing_figures(result.stdout)
    except BenchError as error:
        print(f"flow_synth: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ps = {min(figures['setup_slack_slow_ps'], figures['setup_slack_fast_ps']):.2f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ps = {figures[f'setup_slack_{corner}_ps']:.2f}")
    print(f"cells = {int(figures['cells'])}")
    print(f"flops = {int(figures['flops'])}")
    print(f"synth_wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
