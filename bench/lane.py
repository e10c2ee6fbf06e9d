"""The TORIL lane bench: the whole transistor lane carrying PRBS7 through the channel, at one corner.

Run by signoff as the command bench `lane` (signoff/toril.toml): it reads $SIGNOFF_HEADER (models, .temp, vdd,
rfac, cfac, wscale) and $SIGNOFF_NETLIST (the cells), adds spice/tx.sp, spice/rx.sp, spice/lane.sp, the channel
model/channel.sp and the bench sources, runs ngspice once with one thread in $SIGNOFF_DIR, checks that the run
reached its stop time, and prints `name = number` lines:
  bit_errors            wrong or missing bits of a 381-bit window (three PRBS7 periods) after word alignment
  eye_height_mv         architecture.md's eye height at the comparator inputs (ra rb rc)
  rclk_width_min_ps, rclk_width_max_ps   narrowest and widest recovered-clock (rck) pulse of the run
  energy_pj_per_bit     integral of vdd * i(vdd) over whole 1.6 GHz cycles after start-up, over the bits sent
  sample_delay_min_ps, sample_delay_max_ps   the sampling edge (each edge of ck6g4r) after rdat settles (O1)
  q_delay_min_ps, q_delay_max_ps   q0..q7 changes after the falling edge of rck1g6 (taken at its rising edge)
By hand (no signoff): python3 bench/lane.py --corner tt [--behavioural all|enc,drv,...] [--out DIR]; the
stand-ins of model/behavioural/ replace the named cells (the loop's first closure only; never a signed figure).
"""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import measure, prbs, spicerun  # noqa: E402

CELLS = ["txck", "ser", "enc", "drv", "bias_tx", "term", "cmp", "bias_rx", "wta", "tdd", "sdly", "div", "des"]

UI = 78.125e-12             # 12.8 Gb/s
T1G6 = 8 * UI               # 1.6 GHz word clock period, 625 ps
T0 = 200e-12                # ck6g4i's first rising ramp starts here at its source
# Source phases that ser needs (spice/ser.sp's header): ck3g2i and ck1g6i ramps start this much after ck6g4i's.
PH3 = 27e-12
PH1 = 87e-12
EDGE = 12e-12               # bench clock rise and fall time
DATA_LAUNCH = 100e-12       # d0..d7 change this long after the start of each ck1g6i source rising ramp
DATA_EDGE = 10e-12
TX_RST_END = 0.6e-9         # tx_rst released (the encoder starts from state A)
RX_RST_END = 1.2e-9         # rx_rst released (div and des start), once rck runs
MEAS_START = 3.0e-9         # eye and pulse widths are measured after this (digital start-up, the first words)
WINDOW = 381                # check window: three PRBS7 periods (design review B5)
NWORDS = 53                 # 424 bits sent: the window, the start-up (~25 bits) and the alignment search
TSTEP = 0.5e-12             # output grid (linearize)
TMAX = 2e-12                 # largest simulator step: against 1 ps, the eye moved 0.5 mV and the edges 0.3 ps (doc/notes/072)
# Bench bias currents, drawn from the measured supply into the bias cells' iin (values the bias cells state).
I_BIAS_TX = 25e-6
I_BIAS_RX = 20e-6
ENERGY_START = T0 + PH1 + 8 * T1G6   # after start-up, on a 1.6 GHz cycle boundary


def netlist_text(behavioural):
    """The cells: signoff's netlist (or spice/CELL.sp by hand), with the named blocks replaced by stand-ins."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        text = "\n".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS if c not in behavioural)
    for cell in behavioural:
        text = re.sub(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", "", text)
    if behavioural:
        text += "\n" + (ROOT / "model/behavioural/lib.sp").read_text()
        text += "\n".join((ROOT / "model/behavioural" / f"{c}.sp").read_text() for c in behavioural)
    return text


def data_sources(bits):
    """PWL sources for d0..d7: word k is d[j] = bits[8k + j], launched DATA_LAUNCH after ck1g6i's rising edge k-1."""
    words = bits.reshape(-1, 8)
    lines = []
    for j in range(8):
        pts = [(0.0, words[0, j])]
        for k in range(1, len(words)):
            t = T0 + PH1 + (k - 1) * T1G6 + DATA_LAUNCH
            if words[k, j] != pts[-1][1]:
                pts.append((t, pts[-1][1]))
                pts.append((t + DATA_EDGE, words[k, j]))
        pwl = " ".join(f"{t*1e12:.3f}p {{{int(v)}*vdd}}" for t, v in pts)
        lines.append(f"Vd{j} d{j} 0 pwl({pwl})")
    return lines


def prerun_deck(bits, channel="model/channel.sp"):
    """The DC operating point of the lane with the transmitter held in reset, with the same instance names as
    the lane: the whole tx (clocks low, d0..d7 at the first word, tx_rst high: the encoder in state A), the
    channel, term, the three comparators (cal 0, trim code 0) and bias_rx. Its node voltages become the lane
    run's initial conditions, so the TX common-mode loop starts settled (from all nodes at 0 it takes ~30 ns,
    doc/notes/070) and no start-up glitch of the encoder moves it."""
    d = " ".join(f"d{i}" for i in range(8))
    return "\n".join([
        "* TORIL lane bench, operating point with the transmitter in reset (written by bench/lane.py)",
        ".include header.spice",
        ".include cells.spice",
        ".include spice/tx.sp",
        f".include {channel}",
        ".options rshunt=1e9",
        ".subckt rx_dc vdd vss ra rb rc iin",
        "xterm vdd vss ra rb rc rs term",
        "xcab  vdd vss ra rb vss vcal vss vss vss vss vss vss vss cbias cab cmp",
        "xcbc  vdd vss rb rc vss vcal vss vss vss vss vss vss vss cbias cbc cmp",
        "xcca  vdd vss rc ra vss vcal vss vss vss vss vss vss vss cbias cca cmp",
        "xbias vdd vss iin cbias dbias vcal bias_rx",
        ".ends rx_dc",
        f".subckt lane_dc vdd vss {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx iin_rx",
        f"xtx vdd vss {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx pa pb pc tx",
        "xch pa pb pc ra rb rc chan",
        "xrx vdd vss ra rb rc iin_rx rx_dc",
        ".ends lane_dc",
        "Vdd vdd 0 {vdd}",
        *[f"Vd{i} d{i} 0 {{{int(bits[i])}*vdd}}" for i in range(8)],
        *[f"Rs{n} {n} 0 50" for n in ("ck1g6i", "ck3g2i", "ck6g4i")],
        "Vtxrst tx_rst 0 {vdd}",
        f"Iitx vdd iin_tx {I_BIAS_TX}",
        f"Iirx vdd iin_rx {I_BIAS_RX}",
        f"xlane vdd 0 {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx iin_rx lane_dc",
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        "echo lane_op_done = 1",
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"


def initial_conditions(log):
    """From the pre-run's `print all`: one .ic line for every node under xlane and for the bias inputs. Without
    `uic`, ngspice holds these nodes at their values while it solves the lane's operating point (the receiver's
    logic and every transistor's internal nodes), then lets them go at t = 0 (doc/notes/070)."""
    nodes = [f".ic v({m.group(1)})={float(m.group(2)):.6g}"
             for m in re.finditer(r"^\s*((?:xlane\.[\w.]+)|iin_tx|iin_rx)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)]
    if not nodes:
        raise RuntimeError("the operating-point pre-run printed no node of the lane")
    return nodes


def deck(bits, tstop, channel="model/channel.sp", ic=()):
    q = " ".join(f"q{i}" for i in range(8))
    d = " ".join(f"d{i}" for i in range(8))
    lines = [
        "* TORIL lane bench (written by bench/lane.py)",
        ".include header.spice",
        ".include cells.spice",
        ".include spice/tx.sp",
        ".include spice/rx.sp",
        ".include spice/lane.sp",
        f".include {channel}",
        ".options method=gear maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 rshunt=1e9",
        # the run starts from the lane's operating point, solved with the pre-run's nodes (tx in reset, the
        # channel, term, cmp, bias_rx) held by .ic; the receiver's logic is solved around them
        "Vdd vdd 0 {vdd}",
    ]
    for name, period, phase in (("ck1g6i", T1G6, PH1), ("ck3g2i", T1G6 / 2, PH3), ("ck6g4i", T1G6 / 4, 0.0)):
        td = T0 + phase
        lines.append(f"Vs{name} s{name} 0 pulse(0 {{vdd}} {td*1e12:.3f}p {EDGE*1e12:.1f}p {EDGE*1e12:.1f}p "
                     f"{(period/2 - EDGE)*1e12:.4f}p {period*1e12:.4f}p)")
        lines.append(f"Rs{name} s{name} {name} 50")
    lines += data_sources(bits)
    lines += [
        f"Vtxrst tx_rst 0 pwl(0 {{vdd}} {TX_RST_END*1e12:.1f}p {{vdd}} {TX_RST_END*1e12+10:.1f}p 0)",
        f"Vrxrst rx_rst 0 pwl(0 {{vdd}} {RX_RST_END*1e12:.1f}p {{vdd}} {RX_RST_END*1e12+10:.1f}p 0)",
        "Vhold rx_hold 0 0",
        "Vcal cal 0 0",
        f"Iitx vdd iin_tx {I_BIAS_TX}",
        f"Iirx vdd iin_rx {I_BIAS_RX}",
        *ic,
        f"xlane vdd 0 {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx rx_hold rx_rst cal iin_rx {q} rck1g6 lane",
        ".control",
        "set num_threads=1",
        # keep only the vectors that the bench measures (all nodes of the lane would take gigabytes)
        "save " + " ".join(PROBES),
        f"tran {TSTEP*1e12:.2f}p {tstop*1e12:.1f}p 0 {TMAX*1e12:.2f}p",
        "linearize",
        "wrdata lane_waves.txt " + " ".join(PROBES),
        "echo lane_run_done = 1",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PROBES = (["v(xlane.xtx.sa)", "v(xlane.xtx.sb)", "v(xlane.xtx.sc)", "v(xlane.ra)", "v(xlane.rb)", "v(xlane.rc)",
           "v(xlane.xrx.rck)", "v(xlane.xrx.rdat)", "v(xlane.xrx.ck6g4r)", "v(rck1g6)"]
          + [f"v(q{i})" for i in range(8)] + ["i(vdd)", "v(vdd)"])
COLS = ["sa", "sb", "sc", "ra", "rb", "rc", "rck", "rdat", "ck6g4r", "rck1g6"] + [f"q{i}" for i in range(8)] + ["ivdd", "vdd"]


def read_waves(path):
    data = np.loadtxt(path)
    t = data[:, 0]
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLS)}
    return t, waves


def _bits(t, w, bits, half):
    """Bit errors: q0..q7 at each rising edge of rck1g6 (q changes on its falling edge), aligned to the sent bits."""
    edges = measure.crossings(t, w["rck1g6"], half, "rise")
    edges = edges[edges > RX_RST_END + 2 * T1G6]
    if len(edges) == 0:       # no word came out: every bit of the window is missing
        return {"bit_errors": WINDOW, "bits_compared": 0, "bits_missing": WINDOW}
    words = measure.sample_bus(t, [w[f"q{i}"] for i in range(8)], edges, half)
    rx_bits = prbs.words_to_bits(words)
    # PRBS7 repeats every 127 bits, so lags a period apart compare the same bits: search 127 lags around the
    # lag that the timing gives (bits sent since the encoder left reset, before the first received word).
    k0 = max(0, int((edges[0] - TX_RST_END) / UI))
    res = prbs.align_and_count(rx_bits, bits[k0:], window=WINDOW, max_lag=63)
    return {"bit_lag": k0 + res["lag"], "bit_errors": res["errors"], "bits_compared": res["compared"],
            "bits_missing": res["missing"]}


def _eye(t, w, vdd):
    """Eye height at the comparator inputs on the TX's own symbol times (architecture.md's definition)."""
    sym_t, sym_s = _states_after(t, w, vdd)
    eye = measure.eye_height(t, w["ra"], w["rb"], w["rc"], sym_t, sym_s, UI)
    return {"eye_height_mv": eye["eye"] * 1e3, "eye_phase_ps": eye["phase"] * 1e12}


def _pulses(t, w, half):
    """Recovered-clock pulses after the start-up."""
    m = t > MEAS_START
    widths = measure.pulse_widths(t[m], w["rck"][m], half)
    return {"rclk_width_min_ps": float(np.min(widths)) * 1e12, "rclk_width_max_ps": float(np.max(widths)) * 1e12,
            "rclk_pulses": len(widths)}


def _energy(t, w, tstop):
    """Energy over whole 1.6 GHz cycles after start-up, over the bits sent in them."""
    ncyc = int((tstop - ENERGY_START) / T1G6)
    if ncyc < 8:
        raise ValueError("too few 1.6 GHz cycles after start-up for the energy")
    p = measure.supply_power(w["vdd"], w["ivdd"])
    e = measure.energy_per_bit(t, p, ENERGY_START, ENERGY_START + ncyc * T1G6, 8 * ncyc)
    return {"energy_pj_per_bit": e * 1e12, "power_mw": e * 12.8e9 * 1e3}


def _sampling(t, w, half):
    """The sampling edge (both edges of ck6g4r) after rdat settles, where rdat moved within the last UI (O1)."""
    m = t > RX_RST_END + T1G6
    sd = measure.settle_delay(t[m], w["ck6g4r"][m], half, w["rdat"][m], half, max_lookback=UI,
                              ref_direction="both", sig_direction="both")
    return {"sample_delay_min_ps": sd["min"] * 1e12, "sample_delay_max_ps": sd["max"] * 1e12}


def _q_delay(t, w, half):
    """q0..q7 change after the falling edge of rck1g6 and are taken at its rising edge (second review, case 5):
    each q crossing's delay after the latest falling edge before it."""
    falls = measure.crossings(t, w["rck1g6"], half, "fall")
    falls = falls[falls > RX_RST_END + 2 * T1G6]
    qd = []
    for i in range(8):
        for tq in measure.crossings(t, w[f"q{i}"], half, "both"):
            k = np.searchsorted(falls, tq) - 1
            if k >= 0:
                qd.append(tq - falls[k])
    if not qd:
        raise ValueError("q0..q7 never changed after rx_rst")
    return {"q_delay_min_ps": min(qd) * 1e12, "q_delay_max_ps": max(qd) * 1e12}


def analyse(t, w, bits, vdd, tstop):
    """Every figure of the run. A figure that can't be decided is left out (its row then fails as unmeasured)
    and named in the returned list of problems; the run itself must have reached its stop time."""
    if t[-1] < tstop * 0.999:
        raise RuntimeError(f"the run stopped at {t[-1]*1e9:.3f} ns of {tstop*1e9:.3f} ns")
    half = vdd / 2
    out, problems = {}, []
    for name, part in (("bit errors", lambda: _bits(t, w, bits, half)), ("eye height", lambda: _eye(t, w, vdd)),
                       ("pulse widths", lambda: _pulses(t, w, half)), ("energy", lambda: _energy(t, w, tstop)),
                       ("sampling edge", lambda: _sampling(t, w, half)), ("q delay", lambda: _q_delay(t, w, half))):
        try:
            out.update(part())
        except ValueError as err:
            problems.append(f"{name}: {err}")
    return out, problems


def plot_eye(t, w, vdd, path):
    """A small PNG: the three wires at the comparator inputs folded on two UI around the run's sampling phase
    (the phase that the eye height measurement chose)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sym_t, sym_s = _states_after(t, w, vdd)
    eye = measure.eye_height(t, w["ra"], w["rb"], w["rc"], sym_t, sym_s, UI)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    grid = np.arange(-UI, UI, 0.5e-12)
    for k in sym_t[1:-2]:
        for name, colour in (("ra", "tab:blue"), ("rb", "tab:orange"), ("rc", "tab:green")):
            ax.plot(grid * 1e12, np.interp(k + eye["phase"] + grid, t, w[name]) * 1e3, color=colour, lw=0.3,
                    alpha=0.3)
    ax.axvline(0, color="k", lw=0.8)
    ax.set_xlabel("time from the sampling phase (ps)")
    ax.set_ylabel("comparator inputs (mV)")
    ax.set_title(f"TORIL lane: ra (blue), rb (orange), rc (green); eye {eye['eye']*1e3:.1f} mV", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def _states_after(t, w, vdd):
    s = t > TX_RST_END / 2
    sym_t, sym_s = measure.symbol_states(t[s], w["sa"][s], w["sb"][s], w["sc"][s], vdd / 2)
    keep = sym_t > MEAS_START
    return sym_t[keep], sym_s[keep]


def main(argv=None):
    ap = argparse.ArgumentParser(description="TORIL lane bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--behavioural", default=os.environ.get("TORIL_BEHAVIOURAL", ""),
                    help="comma list of blocks replaced by their stand-ins, or 'all'")
    ap.add_argument("--out", help="run folder (by hand; default build/run/lane-CORNER)")
    ap.add_argument("--words", type=int, default=NWORDS)
    ap.add_argument("--analyse-only", action="store_true", help="by hand: measure the waveforms of the last run")
    ap.add_argument("--plot", help="by hand: write an eye plot (PNG) of the run to this path")
    ap.add_argument("--channel", default="model/channel.sp", help="the channel model (path from the root)")
    args = ap.parse_args(argv)
    behavioural = CELLS if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        ap.error(f"no such block: {', '.join(sorted(unknown))}")
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "lane_run"
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"lane-{args.corner}"
        header = spicerun.header(args.corner)
        vdd = float(spicerun.corners()[args.corner]["vdd"])
    bits = prbs.prbs7(8 * args.words)
    tstop = T0 + args.words * T1G6 + 0.8e-9
    cells = netlist_text(behavioural)
    simulate = not args.analyse_only or bool(os.environ.get("SIGNOFF_DIR"))
    t0 = os.times()
    if simulate:
        try:
            oplog = spicerun.run_deck(prerun_deck(bits, args.channel), folder.parent / (folder.name + "_op"),
                                      header_text=header, extra_files={"cells.spice": cells})
            text = deck(bits, tstop, args.channel, initial_conditions(oplog))
            log = spicerun.run_deck(text, folder, header_text=header, extra_files={"cells.spice": cells})
        except RuntimeError as err:
            print(f"lane: {err}", file=sys.stderr)
            return 1
    else:
        log = (folder / "run.log").read_text()
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    if "lane_run_done = 1" not in log:
        print("lane: ngspice did not reach the end of its control block", file=sys.stderr)
        return 1
    t, w = read_waves(folder / "lane_waves.txt")
    try:
        res, problems = analyse(t, w, bits, vdd, tstop)
    except RuntimeError as err:
        print(f"lane: {err}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"lane: not measured: {problem}", file=sys.stderr)
    if args.plot:
        plot_eye(t, w, vdd, args.plot)
    res["sim_cpu_s"] = cpu
    res["bits_simulated"] = len(bits)
    if behavioural:
        res["behavioural_blocks"] = len(behavioural)
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
