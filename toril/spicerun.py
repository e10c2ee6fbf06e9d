"""Run a plain ngspice deck of the project by hand, at one corner of the locked limits file.

Usage:  python3 -m toril.spicerun bench/NAME.sp [--corner tt] [--set wscale=2] [--out build/run/NAME-tt]

The run folder gets a .spiceinit (BSIM-CMG OSDI, one thread, the project's root on the source path, as
signoff's own start-up file has) and header.spice, written in the same form as signoff's $SIGNOFF_HEADER:
models of the corner's process, .temp, .param vdd and the corner's rfac, cfac, wscale. A deck starts with
`.include header.spice` and includes cells by their path from the project's root (`.include spice/cmp.sp`).
Cells name devices N... as ngspice's OSDI devices need. The run fails (exit 1) on any ngspice error, an
aborted run, or a failed measure; it prints every `name = number` line of the log.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "toril.limits.toml"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corners():
    """The corners of the locked limits file, and the crossings run by hand (toril/crossings.py), by name."""
    from toril.crossings import CROSSINGS
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in data["corner"] + CROSSINGS}


def header(corner, overrides=None, seed=1):
    """The corner's header, as signoff writes it; overrides change a param (e.g. wscale=2)."""
    c = corners()[corner]
    params = dict(c.get("params", {}))
    params.update(overrides or {})
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{c['process'].upper()}.pm"
    lines = [f"* {corner}", f".include {model}", f".option seed={seed}", f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {osdi}", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|Undefined parameter", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed\b)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run_deck(text, folder, corner="tt", overrides=None, header_text=None, timeout=None, extra_files=None):
    """Write .spiceinit, header.spice and deck.sp into folder and run ngspice there in batch mode.

    extra_files: {name: text} written beside the deck (e.g. cells.spice). Returns the log text. Raises RuntimeError on an ngspice error, a crash or a failed measure."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "header.spice").write_text(header_text if header_text is not None else header(corner, overrides))
    for name, body in (extra_files or {}).items():
        (folder / name).write_text(body)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    bad = [m.group(0).strip() for m in ERROR.finditer(log)]
    failed = [m.group(1) or m.group(2) or m.group(3) for m in FAILED.finditer(log)]
    if proc.returncode != 0 or bad or failed:
        raise RuntimeError(f"ngspice run in {folder} failed (exit {proc.returncode}): "
                           f"{'; '.join(bad[:5])} {('failed measures: ' + ', '.join(failed)) if failed else ''}")
    return log


def values(log):
    """Every `name = number` line of a log, last value of each name."""
    return {m.group(1): float(m.group(2)) for m in VALUE.finditer(log)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--set", action="append", default=[], help="param=value, e.g. wscale=2")
    ap.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    args = ap.parse_args(argv)
    deck = Path(args.deck)
    overrides = dict(s.split("=", 1) for s in args.set)
    out = Path(args.out) if args.out else ROOT / "build" / "run" / f"{deck.stem}-{args.corner}"
    try:
        log = run_deck(deck.read_text(), out, args.corner, overrides)
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if VALUE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
