# ======================================================================================================
# blocks_common.py: corner, crossing levels and ngspice runs of the blocks
# ======================================================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import junction, spicerun  # noqa: E402

CELLS = ["txck", "ser", "enc", "drv", "bias_tx", "term", "cmp", "bias_rx", "wta", "tdd", "sdly", "div", "des"]
UI = 78.125e-12
WIRE = "{0.15f*wscale*cfac}"

# ---- crossing levels ----------------------------------------------------------------------------------
# set by the driver's loop (spice/drv.sp), as in bench/offset.py
RS_RATIO, RS_OFFSET = 0.32, 5e-3
SWING_HIGH, SWING_LOW = 0.100, 0.050


def levels(vdd, rfac):
    """Receiver-side levels: star rs, V_H, V_L and the two crossing common modes."""
    rs = RS_RATIO * vdd + RS_OFFSET
    vh, vl = rs + SWING_HIGH * rfac, rs - SWING_LOW * rfac
    return {"rs": rs, "vh": vh, "vl": vl, "full": (vh + vl) / 2, "half": vl}


# ---- receiver --------------------------------------------------------------------------------------
IIN_RX = 20e-6                          # bias_rx's input current
COMPARATORS = ("cab", "cbc", "cca")     # X above next(X), X = A, B, C


# ---- corner and cells ------------------------------------------------------------------------------
def corner_of(name):
    c = spicerun.corners()[name]
    p = c.get("params", {})
    return {"name": name, "vdd": float(c["vdd"]), "temp": float(c["temp"]), "rfac": float(p.get("rfac", 1)),
            "cfac": float(p.get("cfac", 1)), "wscale": float(p.get("wscale", 1))}


def cells_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS)


# ---- running ngspice -------------------------------------------------------------------------------
DONE = "blocks_deck_done = 1"


class Runner:
    """Runs each deck in folder/NAME, checks that its control block reached its end, records CPU seconds."""

    def __init__(self, folder, header, cells):
        self.folder, self.header, self.cells = Path(folder), header, cells
        self.cpu = {}

    def __call__(self, name, text, extra=None):
        t0 = os.times()
        files = {"cells.spice": self.cells}
        files.update(extra or {})
        try:
            log = spicerun.run_deck(text, self.folder / name, header_text=self.header, extra_files=files)
        finally:
            t1 = os.times()
            self.cpu[name] = self.cpu.get(name, 0.0) + (t1.children_user + t1.children_system) - (
                t0.children_user + t0.children_system)
        if DONE not in log:
            raise RuntimeError(f"{name}: ngspice did not reach the end of its control block")
        return log


def deck(title, body, control, options="method=gear maxord=2 rshunt=1e9"):
    return "\n".join([f"* blocks: {title} (written by bench/blocks.py)", ".include header.spice",
                      ".include cells.spice", f".options {options}", junction.annotate("\n".join(body)),
                      ".control", "set noaskquit", *control, "rusage all", f"echo \"{DONE}\"", "quit", ".endc",
                      ".end"]) + "\n"


def read_waves(path, names):
    """wrdata with wr_singlescale: a time column, then one column a vector."""
    data = np.loadtxt(path, ndmin=2, skiprows=1)
    if data.shape[1] != len(names) + 1:
        raise RuntimeError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    return data[:, 0], {n: data[:, k + 1] for k, n in enumerate(names)}


def on_grid(stop, step=0.25e-12):
    """A stop time on the output grid (linearize keeps whole steps only)."""
    return float(np.ceil(stop / step - 1e-6) * step)


def ran_to(t, stop, name):
    if t[-1] < stop - 0.05e-12:         # the tran line rounds the stop to 0.01 ps
        raise RuntimeError(f"{name}: the run stopped at {t[-1]*1e12:.2f} ps of {stop*1e12:.2f} ps")


WRITE = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]


# ---- operating point listings ----------------------------------------------------------------------
NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def nodeset_of(text, least=50):
    found = [f"v({n})={v}" for n, v in NODE.findall(text) if "#" not in n and not n.startswith("i(")]
    if len(found) < least:
        raise RuntimeError(f"{len(found)} node voltages: the nominal operating point is incomplete")
    return ".nodeset " + " ".join(found)


def initial_of(text, least=50):
    """.ic of every node of a `print all` listing: ngspice holds them while it solves the next deck's operating
    point, then lets them go at t = 0."""
    return ".ic" + nodeset_of(text, least)[len(".nodeset"):]


def node_value(text, node):
    """One top-level node's voltage from a `print all` listing."""
    values = {n: float(v) for n, v in NODE.findall(text)}
    if node not in values or not np.isfinite(values[node]):
        raise RuntimeError(f"the operating point lists no {node}")
    return values[node]


def nodes_of(text):
    """{node: volts} of a `print all` listing, device-internal nodes (#) left out."""
    return {n: float(v) for n, v in NODE.findall(text) if "#" not in n and not n.startswith("i(")}
