# ======================================================================================================
# spicerun.py: one ngspice deck at one corner, by hand or from a bench
# ======================================================================================================
"""Run a plain ngspice deck of the project at one corner of the locked limits file."""
import argparse
import locale
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

from toril import progress

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "toril.limits.toml"


# ---- corners and the start-up file -------------------------------------------------------------------

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corners():
    """The corners of the locked limits file, and the crossings run by hand (toril/crossings.py), by name."""
    from toril.crossings import CROSSINGS
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in data["corner"] + CROSSINGS}


def header(corner, overrides=None, seed=1):
    """The corner's header in the form of signoff's $SIGNOFF_HEADER; overrides change a param (wscale=2)."""
    c = corners()[corner]
    params = dict(c.get("params", {}))
    params.update(overrides or {})
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{c['process'].upper()}.pm"
    lines = [f"* {corner}", f".include {model}", f".option seed={seed}", f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit(reference=False):
    """ngspice's start-up file; with reference, ngspice prints its reference values (the progress of a run)."""
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    quiet = [] if reference else ["set norefvalue"]
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *quiet, "set numdgt=10",
                      f"osdi {osdi}", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n"


# ---- running ngspice ---------------------------------------------------------------------------------

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|Undefined parameter", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed\b)",
                    re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run_deck(text, folder, corner="tt", overrides=None, header_text=None, timeout=None, extra_files=None):
    """Writes .spiceinit, header.spice, deck.sp and extra_files ({name: text}, e.g. cells.spice) into folder,
    runs ngspice there in batch mode and returns its log. Raises RuntimeError on an ngspice error, a nonzero
    exit or a failed measure."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    reporter = progress.current()
    (folder / ".spiceinit").write_text(spiceinit(reference=reporter is not None))
    (folder / "header.spice").write_text(header_text if header_text is not None else header(corner, overrides))
    for name, body in (extra_files or {}).items():
        (folder / name).write_text(body)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    follower = reporter.follow(folder.name, progress.transient_stop(text)) if reporter else None
    returncode, out, err = ngspice(folder, env, timeout, follower)
    log = out + err
    (folder / "run.log").write_text(log)
    bad = [m.group(0).strip() for m in ERROR.finditer(log)]
    failed = [m.group(1) or m.group(2) or m.group(3) for m in FAILED.finditer(log)]
    if returncode != 0 or bad or failed:
        raise RuntimeError(f"ngspice run in {folder} failed (exit {returncode}): "
                           f"{'; '.join(bad[:5])} {('failed measures: ' + ', '.join(failed)) if failed else ''}")
    return log


def as_text(data):
    """Bytes of a pipe as subprocess.run(text=True) gives them: the locale's encoding, universal newlines."""
    return data.decode(locale.getpreferredencoding(False)).replace("\r\n", "\n").replace("\r", "\n")


def ngspice(folder, env, timeout=None, follower=None):
    """`ngspice -b deck.sp` in folder: (exit code, stdout, stderr). The follower reads stdout as it comes, and
    the reference values are taken out of it, so the log is the same as with `set norefvalue`."""
    proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE)
    chunks = {"out": [], "err": []}

    def read(pipe, into, feed):
        while chunk := pipe.read1(65536):
            into.append(chunk)
            if feed:
                feed(chunk)

    readers = [threading.Thread(target=read, args=(proc.stdout, chunks["out"], follower and follower.feed)),
               threading.Thread(target=read, args=(proc.stderr, chunks["err"], None))]
    for reader in readers:
        reader.start()
    # wait on the readers, whose pipes close as ngspice ends: Popen.wait with a time-out polls every 50 ms
    deadline = None if timeout is None else time.monotonic() + timeout
    for reader in readers:
        while reader.is_alive():
            reader.join(timeout=1.0)
            if deadline is not None and time.monotonic() > deadline and reader.is_alive():
                proc.kill()
                proc.wait()
                for other in readers:
                    other.join()
                raise subprocess.TimeoutExpired(proc.args, timeout)
            if follower:
                follower.tick()
    proc.wait()
    proc.stdout.close()
    proc.stderr.close()
    out = progress.strip_references(b"".join(chunks["out"]))
    return proc.returncode, as_text(out), as_text(b"".join(chunks["err"]))


# ---- by hand -----------------------------------------------------------------------------------------

def values(log):
    """Every `name = number` line of a log, last value of each name."""
    return {m.group(1): float(m.group(2)) for m in VALUE.finditer(log)}


def main(argv=None):
    ap = argparse.ArgumentParser(
        description=__doc__.split("\n")[0],
        epilog="A deck starts with `.include header.spice` and includes cells by their path from the project's "
               "root (.include spice/cmp.sp). Prints every `name = number` line of the log, and exits 1 on an "
               "ngspice error, an aborted run or a failed measure.")
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--set", action="append", default=[], help="param=value, e.g. wscale=2")
    ap.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    args = ap.parse_args(argv)
    deck = Path(args.deck)
    overrides = dict(s.split("=", 1) for s in args.set)
    out = Path(args.out) if args.out else ROOT / "build" / "run" / f"{deck.stem}-{args.corner}"
    progress.start(deck.stem, args.corner)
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
