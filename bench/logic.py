# ======================================================================================================
# logic.py: the logic bench, cocotb cases and lint
# ======================================================================================================
"""Logic bench (signoff command bench `logic`, no corners; by hand: python3 bench/logic.py).

Exits non-zero only where a tool is missing or a build or run does not complete. A failing case is
counted and printed, not an exit.
"""
import argparse
import ast
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import cost  # noqa: E402

TESTS = ROOT / "bench" / "logic"
RTL = ROOT / "rtl"
TOOLS = {"iverilog": "Icarus Verilog 13", "vvp": "Icarus Verilog 13", "verilator": "Verilator 5"}
PACKAGE = re.compile(r"^\s*package\s+(\w+)\s*;", re.M)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)


class BenchError(Exception):
    """A build or a run that did not complete."""


# ---- lint ---------------------------------------------------------------------------------------------

def lint_cases(folder):
    """One case a module; the packages are linted with every module that reads them."""
    files = sorted(RTL.glob("*.sv"))
    packages = [f for f in files if PACKAGE.search(f.read_text())]
    packages.sort(key=lambda f: f.name != "toril_pkg.sv")
    modules = [(f, MODULE.search(f.read_text())) for f in files if f not in packages]

    def lint(item):
        path, module = item
        if module is None:
            return f"lint_{path.stem}", False
        command = ["verilator", "--lint-only", "-Wall", "-y", str(RTL)] + [str(p) for p in packages] + \
                  [str(path), "--top-module", module.group(1)]
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"lint_{path.stem}.log").write_text(" ".join(command) + "\n" + run.stdout + run.stderr)
        return f"lint_{path.stem}", run.returncode == 0

    return [lint(item) for item in modules]


# ---- cocotb modules -----------------------------------------------------------------------------------

def module_settings(path):
    """HDL (list of paths from the project root) and TOPLEVEL of a test module, and its cocotb test names."""
    tree = ast.parse(path.read_text())
    found, tests = {}, []
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in ("HDL", "TOPLEVEL"):
                found[node.targets[0].id] = ast.literal_eval(node.value)
        if isinstance(node, (ast.AsyncFunctionDef, ast.FunctionDef)):
            for deco in node.decorator_list:
                target = deco.func if isinstance(deco, ast.Call) else deco
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    tests.append(node.name)
    if "HDL" not in found or "TOPLEVEL" not in found:
        raise BenchError(f"{path.name} names no HDL list or TOPLEVEL")
    return found["HDL"], found["TOPLEVEL"], tests


def run_module(path, folder):
    from cocotb_tools.runner import get_runner

    hdl, toplevel, tests = module_settings(path)
    build = folder / path.stem
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / f for f in hdl], hdl_toplevel=toplevel, build_dir=build,
                     build_args=["-g2012"], timescale=("1ps", "1fs"), always=True,
                     log_file=build / "build.log")
    except (SystemExit, Exception) as err:
        raise BenchError(f"{path.name}: the build failed ({err}); see {build / 'build.log'}") from err
    results = build / "results.xml"
    # the runner hands this process's sys.path to the simulator as PYTHONPATH
    for entry in (str(ROOT), str(TESTS)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    env = {"TORIL_LOGIC_RUN": str(build)}
    try:
        runner.test(test_module=path.stem, hdl_toplevel=toplevel, build_dir=build, test_dir=build,
                    results_xml=str(results), extra_env=env, log_file=build / "run.log")
    except SystemExit:
        pass
    if not results.exists():
        raise BenchError(f"{path.name}: the run left no results; see {build / 'run.log'}")
    cases = {}
    for case in ET.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        if name in tests:
            cases[name] = not any(child.tag in ("failure", "error") for child in case)
    missing = [t for t in tests if t not in cases]
    if missing:
        raise BenchError(f"{path.name}: the run stopped before {', '.join(missing)}; see {build / 'run.log'}")
    return [(f"{path.stem}.{t}", cases[t]) for t in tests]


# ---- training trace -----------------------------------------------------------------------------------

def plot_trace(source, target):
    import json

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    states = ["RESET", "CAL", "TX_PATTERN", "ALIGN", "CHECK", "LINK_UP", "FAIL"]
    data = json.loads(source.read_text())
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    end = max(t for t, _ in data["codes"])
    for lane in sorted({i for _, i, _ in data["trace"]}):
        points = [(t, s) for t, i, s in data["trace"] if i == lane]
        times = [t for t, _ in points] + [end]
        values = [s + 0.06 * (lane - 3.5) for _, s in points]
        top.step(times, values + values[-1:], where="post", lw=1, label=f"lane {lane}")
    top.set_yticks(range(6), states[:6], fontsize=7)
    top.set_ylabel("state")
    top.legend(fontsize=6, ncol=4, loc="lower right")
    times = [t for t, _ in data["codes"]]
    codes = list(zip(*[row for _, row in data["codes"]]))
    for series in codes:
        bottom.step(times, series, where="post", lw=0.8)
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (ns), clk 1.25 ns")
    top.set_title("Training of eight lanes from reset (24 comparators' codes below)", fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=90)
    plt.close(fig)


# ---- main ---------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description="logic bench: cocotb cases on Icarus and Verilator lint")
    ap.add_argument("--out", help="run folder (by hand; default build/run/logic)")
    ap.add_argument("--only", help="run only the test modules whose name contains this")
    ap.add_argument("--plot", action="store_true", help="copy the training trace to doc/plots/")
    args = ap.parse_args(argv)
    missing = [f"{tool} ({what})" for tool, what in TOOLS.items() if shutil.which(tool) is None]
    if missing:
        print(f"logic: not found on PATH: {', '.join(missing)}; the logic bench cannot run", file=sys.stderr)
        return 2
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        print("logic: cocotb is not installed in this Python (pip install cocotb)", file=sys.stderr)
        return 2
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic_run"
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "run" / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    start = time.time()
    results = lint_cases(folder)
    modules = sorted(TESTS.glob("test_*.py"))
    if args.only:
        modules = [m for m in modules if args.only in m.stem]
    try:
        for module in modules:
            results += run_module(module, folder)
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    trace = folder / "test_system" / "training_trace.json"
    if trace.exists():
        plot_trace(trace, folder / "training_trace.png")
        if args.plot:
            shutil.copy(folder / "training_trace.png", ROOT / "doc" / "plots" / "training_trace.png")

    failed = [name for name, ok in results if not ok]
    for name, ok in results:
        print(f"case {name}: {'pass' if ok else 'FAIL'}")
    print(f"cases = {len(results)}")
    print(f"failures = {len(failed)}")
    for name in failed:
        print(f"failed: {name}")
    print(f"run_time_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
