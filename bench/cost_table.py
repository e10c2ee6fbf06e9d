# ======================================================================================================
# cost_table.py: CPU and wall time of a sign-off run
# ======================================================================================================
"""The cost table of datasheet section 14, from the folder of one `signoff run signoff/toril.toml`.

A run that printed no bench_cpu_s is listed with its CPU missing, never as zero.
"""
import argparse
import json
import re
import sys
from pathlib import Path

CPU = re.compile(r"^bench_cpu_s = ([0-9.]+)\s*$", re.M)


class TableError(Exception):
    """A folder that holds no sign-off run, or a run whose log is missing."""


# ---- runs of the sign-off folder --------------------------------------------------------------------

def run_of(cmd, log, phase, bench, corner):
    """One run: {phase, bench, corner, start, end, cpu_s (None where not printed)}."""
    if not cmd.exists() or not log.exists():
        raise TableError(f"{log.parent}: command line or log missing")
    found = CPU.findall(log.read_text(errors="replace"))
    return {"phase": phase, "bench": bench, "corner": corner, "start": cmd.stat().st_mtime,
            "end": log.stat().st_mtime, "cpu_s": float(found[-1]) if found else None, "folder": log.parent}


def spec_runs(spec, phase):
    runs = []
    for log in sorted(spec.glob("*/*/command.log")):
        runs.append(run_of(log.with_name("command.log.cmd"), log, phase, log.parent.parent.name, log.parent.name))
    return runs


def collect(out):
    """Every run of the spec check and of the faults, in the order they started."""
    out = Path(out)
    if not (out / "spec").is_dir():
        raise TableError(f"{out}: no spec folder (not the folder of a signoff run)")
    runs = spec_runs(out / "spec", "spec")
    if not runs:
        raise TableError(f"{out}/spec: no bench run")
    faults = out / "faults"
    for fault in sorted(f for f in faults.glob("*") if f.is_dir()) if faults.is_dir() else []:
        phase = f"fault {fault.name}"
        inner = spec_runs(fault / "run" / "spec", phase) if (fault / "run" / "spec").is_dir() else []
        if inner:
            runs += inner
        elif (fault / "command.log").exists():
            runs.append(run_of(fault / "command.log.cmd", fault / "command.log", phase, "command", "-"))
        else:
            runs.append(run_of(fault / "run.log.cmd", fault / "run.log", phase, "command", "-"))
    # a fault with its own command is first run on the clean project
    for log in sorted(faults.glob("clean-*.log")) if faults.is_dir() else []:
        clean = run_of(log.with_name(log.name + ".cmd"), log, "faults, clean run", "command", "-")
        clean["folder"] = None          # its log lies beside the faults' own folders, not in a run folder
        runs.append(clean)
    return sorted(runs, key=lambda r: r["start"])


def blocks_shares(runs):
    """[(run label, {deck: CPU s})] of every blocks.json under the runs' folders."""
    rows = []
    for r in runs:
        for path in sorted(r["folder"].rglob("blocks.json")) if r["folder"] else []:
            cpu = json.loads(path.read_text()).get("cpu_s")
            if not isinstance(cpu, dict) or not cpu:
                raise TableError(f"{path}: no cpu_s")
            rows.append((f"{r['phase']} {r['bench']} {r['corner']}", {k: float(v) for k, v in cpu.items()}))
    return rows


# ---- tables -----------------------------------------------------------------------------------------

def minutes(s):
    return f"{s / 60:.1f}"


def table(runs):
    t0 = min(r["start"] for r in runs)
    lines = ["| phase | bench | corner | start (min) | wall (min) | CPU (min) |", "|---|---|---|---|---|---|"]
    for r in runs:
        cpu = "not printed" if r["cpu_s"] is None else minutes(r["cpu_s"])
        lines.append(f"| {r['phase']} | {r['bench']} | {r['corner']} | {minutes(r['start'] - t0)} | "
                     f"{minutes(r['end'] - r['start'])} | {cpu} |")
    return lines


def summary(runs):
    """CPU and span of each phase and bench."""
    groups = {}
    for r in runs:
        groups.setdefault((r["phase"], r["bench"]), []).append(r)
    lines = ["| phase | bench | runs | CPU (min) | longest run (min) | span (min) |", "|---|---|---|---|---|---|"]
    for (phase, bench), rs in groups.items():
        missing = sum(r["cpu_s"] is None for r in rs)
        cpu = minutes(sum(r["cpu_s"] or 0 for r in rs)) + (f" ({missing} not printed)" if missing else "")
        longest = max(r["end"] - r["start"] for r in rs)
        span = max(r["end"] for r in rs) - min(r["start"] for r in rs)
        lines.append(f"| {phase} | {bench} | {len(rs)} | {cpu} | {minutes(longest)} | {minutes(span)} |")
    spec = [r for r in runs if r["phase"] == "spec"]
    faults = [r for r in runs if r["phase"] != "spec"]
    for name, rs in (("spec check", spec), ("faults", faults), ("all", runs)):
        if rs:
            missing = sum(r["cpu_s"] is None for r in rs)
            cpu = minutes(sum(r["cpu_s"] or 0 for r in rs)) + (f" ({missing} not printed)" if missing else "")
            span = max(r["end"] for r in rs) - min(r["start"] for r in rs)
            lines.append(f"| {name} | | {len(rs)} | {cpu} | | {minutes(span)} |")
    return lines


def blocks_table(shares):
    decks = []
    for _, cpu in shares:
        decks += [d for d in cpu if d not in decks]
    lines = ["| run | " + " | ".join(decks) + " | total |", "|---|" + "---|" * (len(decks) + 1)]
    for label, cpu in shares:
        cells = [f"{cpu[d]:.1f}" if d in cpu else "-" for d in decks]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {sum(cpu.values()):.1f} |")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="CPU and wall time of a sign-off run")
    ap.add_argument("out", nargs="?", default="build/signoff/toril", help="the run's folder")
    args = ap.parse_args(argv)
    try:
        runs = collect(args.out)
        shares = blocks_shares(runs)
    except (TableError, OSError, ValueError) as err:
        print(f"cost_table: {err}", file=sys.stderr)
        return 1
    print("\n".join(summary(runs)))
    print()
    print("\n".join(table(runs)))
    if shares:
        print()
        print("CPU s of the blocks' measurement, by deck:")
        print()
        print("\n".join(blocks_table(shares)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
