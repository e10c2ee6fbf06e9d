# ======================================================================================================
# rtlcal.py: the RTL calibration search on tabulated comparators
# ======================================================================================================
"""rtl/offset_cal.sv run by Icarus (iverilog + vvp) with bench/logic/cal_tb.sv on tabulated comparators."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "offset_cal.sv", ROOT / "bench" / "logic" / "cal_tb.sv"]
CODES = 127
SETTLE_PS = 1000
CLK_NS = 1.25

LINE = re.compile(r"^comparator (\d+) code (-?\d+) flag ([01]) timeout ([01])\s*$", re.M)
CYCLES = re.compile(r"^cycles = (\d+)\s*$", re.M)


def _bit(value, where):
    if isinstance(value, bool) or value in (0, 1):
        return int(value)
    raise ValueError(f"{where}: {value!r} is not 0 or 1")


def _tools():
    missing = [t for t in ("iverilog", "vvp") if shutil.which(t) is None]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not found on PATH (Icarus Verilog is needed)")


def run(outputs, stale, folder, settle_ps=SETTLE_PS):
    """The search of offset_cal on these comparators; raises ValueError on a garbled table, RuntimeError when
    the simulation does not finish or prints a garbled result.

    outputs[i] holds comparator i's output (0/1) with its inputs shorted at codes -63..63 (127 values), and
    stale[i] its output before cal (the last data decision). The testbench's comparator settles settle_ps
    after each code change. Returns {"cycles": clk cycles with cal high, "codes": signed codes,
    "flags": flags}; one clk cycle is 1.25 ns."""
    outputs, stale = list(outputs), list(stale)
    if not outputs:
        raise ValueError("no comparator")
    if len(stale) != len(outputs):
        raise ValueError(f"{len(outputs)} tables but {len(stale)} stale outputs")
    rows = []
    for i, table in enumerate(outputs):
        table = list(table)
        if len(table) != CODES:
            raise ValueError(f"comparator {i}: {len(table)} outputs, {CODES} needed (codes -63..63)")
        bits = [_bit(v, f"comparator {i} code {k - 63}") for k, v in enumerate(table)]
        rows.append("".join(str(b) for b in reversed(bits)))
    stale_bits = [_bit(v, f"stale output {i}") for i, v in enumerate(stale)]
    _tools()

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tables.mem").write_text("\n".join(rows) + "\n")
    (folder / "stale.mem").write_text("\n".join(str(b) for b in stale_bits) + "\n")
    n = len(outputs)
    build = subprocess.run(["iverilog", "-g2012", "-o", "cal_tb.vvp", "-s", "cal_tb", f"-Pcal_tb.N={n}",
                            f"-Pcal_tb.SETTLE={int(settle_ps)}", *[str(s) for s in SOURCES]],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode:
        raise RuntimeError(f"iverilog failed:\n{build.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", "cal_tb.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "cal_tb.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode:
        raise RuntimeError(f"vvp failed:\n{sim.stderr.strip()}")

    cycles = CYCLES.search(sim.stdout)
    found = {int(k): (int(c), bool(int(f))) for k, c, f, _ in LINE.findall(sim.stdout)}
    if cycles is None or sorted(found) != list(range(n)):
        raise RuntimeError(f"offset_cal did not finish or printed a garbled result (see {folder / 'cal_tb.log'})")
    return {"cycles": int(cycles.group(1)),
            "codes": [found[i][0] for i in range(n)],
            "flags": [found[i][1] for i in range(n)]}
