# ======================================================================================================
# lane.py: the whole transistor lane on PRBS7 at one corner
# ======================================================================================================
"""TORIL lane bench: the model part, then the transistor lane through the channel and its figures. The lane is
the middle lane of three on the bundle's channel, its two neighbours whole transmitters sending the bits that the
model finds worst (--alone: the lane alone on the lone channel; --quiet: the FEXT deck with the neighbours held in
reset), each die's supply through model/supply.sp."""
import argparse
import inspect
import json
import os
import re
import sys
from pathlib import Path

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")                 # signoff gives a command one core
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from toril import agreement, cost, measure, model, offset, prbs, progress, rtlcal, spicerun, txbench  # noqa: E402
import blocks as blocks_bench  # noqa: E402
import model as model_bench  # noqa: E402

# ---- bench constants ---------------------------------------------------------------------------------

CELLS = ["txck", "ser", "enc", "drv", "bias_tx", "term", "cmp", "bias_rx", "wta", "tdd", "sdly", "div", "des"]

UI, T1G6, T0, PH1 = txbench.UI, txbench.T1G6, txbench.T0, txbench.PH1
TX_RST_END = txbench.TX_RST_END
RX_RST_END = 1.2e-9         # rx_rst released (div and des start), once rck runs
MEAS_START = 3.0e-9         # eye and pulse widths are measured after this (digital start-up, the first words)
WINDOW = 381                # check window: three PRBS7 periods (design review B5)
NWORDS = 53                 # 424 bits sent: the window, the start-up (~25 bits) and the alignment search
TSTEP = 0.5e-12             # output grid (linearize)
# Largest simulator step. With the B-sources nearly every step is TMAX, so it sets the run's cost: 2.25 against
# 2 ps moved the figures by 0.03 ps and 0.3 mV, 2.5 ps the eye by 0.8 mV; 4 and 5 ps stop on "timestep too
# small" (doc/notes/072, 073).
TMAX = 2.25e-12
TAIL = 10e-12               # the transient runs this far past the figures' last time (run_lane)
# Newton's tolerances: 3.1 iterations a time point where reltol 1e-3, abstol 1 pA, vntol 1 uV took 4.0, the
# figures within 0.06 ps and 0.04 mV (doc/notes/076). KLU: the same answer as Sparse 1.3 to 1e-8, in two thirds
# of the time (doc/notes/073).
OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3 rshunt=1e9"
# the stand-ins of model/behavioural/ keep the deck before: their figures moved by up to 2.9 ps with the above
OPTIONS_STAND_INS = "klu method=gear maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6 rshunt=1e9"
TMAX_STAND_INS = 2e-12
# Seeded mismatch of the three comparators (toril.offset.draw: delvtrand on every transistor of cmp); the offset
# bench and the model's mismatch run use seeds 1..100, so these are their own.
MISMATCH_SEEDS = {"cab": 1001, "cbc": 1002, "cca": 1003}
# Seeded mismatch of every other receiver block (instance in spice/rx.sp: cell, seed), each instance a copy of
# its own; the receive timing mismatch run (bench/rx_timing.py) uses seeds 5000 and up
RX_MISMATCH = {"xbias": ("bias_rx", 1011), "xwta": ("wta", 1012), "xtdd": ("tdd", 1013), "xsdly": ("sdly", 1014),
               "xdiv1": ("div", 1015), "xdiv2": ("div", 1016), "xdiv3": ("div", 1017), "xdes": ("des", 1018)}
TRIM_PREFIX = {"cab": ("tab", "sab"), "cbc": ("tbc", "sbc"), "cca": ("tca", "sca")}
# Bench bias currents, drawn from the measured supply into the bias cells' iin (values the bias cells state).
I_BIAS_TX = 25e-6
I_BIAS_RX = 20e-6
ENERGY_START = T0 + PH1 + 8 * T1G6   # after start-up, on a 1.6 GHz cycle boundary


# ---- cells and mismatch ------------------------------------------------------------------------------

def netlist_text(behavioural, source=ROOT):
    """The cells: signoff's netlist (or source/spice/CELL.sp by hand), with the named blocks replaced by stand-ins."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        text = "\n".join((source / "spice" / f"{c}.sp").read_text() for c in CELLS if c not in behavioural)
    for cell in behavioural:
        text = re.sub(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", "", text)
    if behavioural:
        text += "\n" + (ROOT / "model/behavioural/lib.sp").read_text()
        text += "\n".join((ROOT / "model/behavioural" / f"{c}.sp").read_text() for c in behavioural)
    return text


def mismatched_cells(cells, source=ROOT):
    """The cells with three seeded copies of cmp (cmp_cab, cmp_cbc, cmp_cca), a seeded copy of every other
    receiver block for each of its instances (RX_MISMATCH: CELL_INSTANCE), and the receiver rx wired to them
    (spice/rx.sp with each instance's cell renamed); the deck then includes no spice/rx.sp."""
    text = cells
    rename = {f"x{name}": ("cmp", f"cmp_{name}") for name in MISMATCH_SEEDS}
    for name, seed in MISMATCH_SEEDS.items():
        text += "\n" + offset.mismatched(cells, "cmp", f"cmp_{name}", seed)
    for inst, (cell, seed) in RX_MISMATCH.items():
        text += "\n" + offset.mismatched_tree(cells, cell, f"{cell}_{inst[1:]}", seed)
        rename[inst] = (cell, f"{cell}_{inst[1:]}")
    rx = (source / "spice" / "rx.sp").read_text()
    for inst, (cell, new) in rename.items():
        rx, n = re.subn(rf"(?m)^({inst}\s.*\s){cell}\s*$", rf"\g<1>{new}", rx)
        if n != 1:
            raise RuntimeError(f"rx.sp: no single instance {inst} of {cell}")
    return text + "\n" + rx


# ---- the model part ----------------------------------------------------------------------------------

MODEL_FIGURES = ("eye_height_mv", "hold_ps", "setup_ps", "divider_ps", "hold_race_ps", "race_ps",
                 "timing_margin_ps", "timing_margin_ui", "residual_offset_max_mv", "cal_time_us")


def model_part(folder, header, cells, corner):
    """The blocks measured at the corner, the model's figures on them, and the three seeded comparators
    calibrated by offset_cal (the RTL, in Icarus) on the model of those comparators: (blocks, model figures,
    {name: (code, flag, model residual)})."""
    progress.phase("blocks")
    blocks = blocks_bench.measure(folder / "blocks", header, cells, corner)
    (folder / "blocks.json").write_text(json.dumps(blocks))
    progress.phase("model and calibration")
    _, body = offset.subckt(cells, "cmp")
    result = model.run(blocks, body, seeds=model_bench.SEEDS, rtlcal=rtlcal.run, folder=folder / "cal_model")
    figures = dict(model_bench.figures(result))
    trips = model.offsets(blocks, body, list(MISMATCH_SEEDS.values()))
    outputs = model.comparator_outputs(trips["cal"])
    stale = [1 - row[offset.MAX_CODE] for row in outputs]
    cal = rtlcal.run(outputs, stale, folder / "cal_lane")
    residual = model.residuals(trips, cal["codes"])["worst"]
    lane_cal = {name: (int(code), bool(flag), float(r))
                for name, code, flag, r in zip(MISMATCH_SEEDS, cal["codes"], cal["flags"], residual)}
    return blocks, figures, lane_cal


def agreement_figures(blocks, t, w, vdd_tx, vdd_rx, trips, arrangement="alone"):
    """The model on the lane's own symbols against the transistors: eye height error (%) and the rms error of
    the decision times (ps), each transition's window placed by the model's own decision. With neighbours the
    model takes their symbols too (their encoders' outputs), so both sides see the same aggressors; quiet's
    neighbours hold state A (held_neighbours)."""
    sym_t, sym_s = _states_after(t, w, vdd_tx)
    if arrangement == "alone":
        ra, rb, rc, decided = model_bench.model_for_lane(blocks, sym_s, sym_t, t, trips)
    else:
        if "aggressors" not in inspect.signature(model_bench.model_for_lane).parameters:
            raise ValueError("the model takes no aggressors: the agreement with neighbours can't be compared")
        aggressors = (held_neighbours(sym_t) if arrangement == "quiet" else
                      [_states_after(t, w, vdd_tx, prefix=f"{n}_") for n in NEIGHBOURS])
        ra, rb, rc, decided = model_bench.model_for_lane(blocks, sym_s, sym_t, t, trips, aggressors=aggressors,
                                                         arrangement=wiring(arrangement), layout="shielded")
    eye_model = measure.eye_height(t, ra, rb, rc, sym_t, sym_s, UI)["eye"]
    eye_lane = measure.eye_height(t, w["ra"], w["rb"], w["rc"], sym_t, sym_s, UI)["eye"]
    lead = float(np.nanmedian(decided - sym_t)) - UI / 2
    k, lane_times = agreement.decision_times(t, [w["cab"], w["cbc"], w["cca"]], sym_t, sym_s, vdd_rx / 2,
                                             lead, UI)
    rms, mean, pairs = agreement.rms_error(decided[k], lane_times)
    return {"model_eye_height_mv": eye_model * 1e3, "eye_model_error_pct": agreement.eye_error_pct(eye_model, eye_lane),
            "crossing_model_error_ps": rms * 1e12, "crossing_model_mean_ps": mean * 1e12,
            "crossings_compared": pairs}


# ---- decks -------------------------------------------------------------------------------------------

def skewed_channel(text, skew):
    """The channel with wire A's far end delayed by skew (s): a lossless 50 ohm line between the line's far end
    and the A pad (second review, case 4: A rises late, so in B -> A and C -> A all three wires are low for a
    while). A bench fixture for one run by hand, never the signed lane."""
    head = ".subckt chan pa pb pc ra rb rc"
    start, stop = text.find(head), text.find(".ends chan\n")
    if start < 0 or stop < 0:
        raise RuntimeError("channel: no subckt chan")
    body = text[start:stop].replace("Xline pa pb pc ra rb rc chan_nopad",
                                    f"Xline pa pb pc ra_line rb rc chan_nopad\nTskew ra_line 0 ra 0 z0=50 "
                                    f"td={skew*1e12:.3f}p")
    if "Tskew" not in body:
        raise RuntimeError("channel: the line instance of chan was not found")
    return text[:start] + body + text[stop:]


def trim_sources(codes, supply="vdd_rx"):
    """DC levels of the three trim codes (the logic's register outputs), each net with its wire load."""
    lines = []
    for name, code in codes.items():
        prefix, sign = TRIM_PREFIX[name]
        nets = [f"{prefix}{k}" for k in range(6)] + [sign]
        for net, bit in zip(nets, offset.code_lines(code)):
            lines += [f"V{net} {net} 0 {{{bit}*{supply}}}", f"Cw_{net} {net} 0 {{0.15f*wscale*cfac}}"]
    return lines


def trim_nets():
    return " ".join(" ".join([f"{TRIM_PREFIX[n][0]}{k}" for k in range(6)] + [TRIM_PREFIX[n][1]])
                    for n in MISMATCH_SEEDS)


SUPPLY = "model/supply.sp"   # each die's bumps, decoupling and a lane's own grid (a bench fixture)


def supplies(vdd_tx=None, vdd_rx=None, dies=("tx", "rx"), branches=None):
    """Each die's supply (the corner's vdd unless given) through the network of model/supply.sp: the source at
    vsrc_D, the bundle's bumps and decap to the die node vdie_D, then the victim's own grid branch to vdd_D. Vi_D
    in that branch measures the victim's own current, never a neighbour's; branches {die: [name, ...]} attaches
    further lanes to the same die node, each through its own grid branch to vdd_D_NAME."""
    given = {"tx": vdd_tx, "rx": vdd_rx}
    lines = []
    for die in dies:
        v = given[die]
        lines += [f".param vdd_{die}={v if v is not None else '{vdd}'}",
                  f"Vdd_{die} vsrc_{die} 0 {{vdd_{die}}}",
                  f"Xsup_{die} vsrc_{die} vdie_{die} die_supply",
                  f"Vi_{die} vbr_{die} vdie_{die} 0",
                  f"Xgrid_{die} vbr_{die} vdd_{die} lane_grid"]
        for name in (branches or {}).get(die, ()):
            lines.append(f"Xgrid_{die}_{name} vdie_{die} vdd_{die}_{name} lane_grid")
    return lines


# ---- the neighbours -----------------------------------------------------------------------------------
# The victim is the middle lane of three (TORIL lane architecture, "Beyond the specification"): two neighbours,
# each a whole transmitter (tx: txck, ser, enc, drv, bias_tx) with its own bits, clocks, reset and bias, on the
# bundle's ladder. FEXT: the neighbours send from the victim's transmit die (their supply branches on vdie_tx)
# and their far ends are terminated by term cells on the receive die. NEXT: they send from the receive die
# (branches on vdie_rx) into the bundle's far ends, terminated at the near ends on the transmit die. term draws
# no supply current (its star returns through its own R and C to vss), so its vdd is the die node itself.
# QUIET, by hand: the FEXT deck exactly, the neighbours held for the whole run as in the pre-run (reset high,
# clocks low, the first word: their encoders in state A, their drivers steering a constant current), so that
# against FEXT only the neighbours' switching differs and against the lane alone only the victim's own channel.

BUNDLE_CHANNEL = "model/channel_bundle_shielded.sp"
NEIGHBOURS = ("n1", "n2")
ARRANGEMENTS = ("alone", "fext", "next", "quiet")
# the arrangement of the sign-off's lane bench and of a run by hand without --arrangement: the middle lane of
# three, its neighbours sending from the same die (under signoff no stand-in is ever taken)
SIGNOFF_ARRANGEMENT = "fext"


# The encoder leaves reset in state A and its first symbol is bit 2 of the stream (bits 0 and 1 pass while tx_rst
# is high): found on the lane's waves at tt, and checked on every run with neighbours (_neighbours).
ENC_SKIP = 2


def stand_in_stimulus(bits):
    """A STAND-IN for the model's aggressor stimulus (toril.model.aggressor_stimulus), for building the deck
    before the model's function exists: each neighbour sends PRBS7 from its own seed, half a UI after the
    victim. It is not the worst case and never gives a signed figure."""
    n = len(bits)
    return {"bits": [prbs.prbs7(n, seed=0x35), prbs.prbs7(n, seed=0x4B)], "delta_s": 0.5 * UI,
            "xtalk_mv": float("nan"), "stand_in": True}


def aggressor_stimulus(blocks, bits, arrangement):
    """The bits and phase that the model finds worst for the victim's bits, or the stand-in where the model has
    no such function or no blocks were measured (--no-model)."""
    find = getattr(model, "aggressor_stimulus", None)
    if find is None or blocks is None:
        return stand_in_stimulus(bits)
    # the model walks the symbols the encoder sends, from state A (0); each neighbour's first ENC_SKIP bits pass
    # in reset as the victim's do
    # quiet holds FEXT's first word, so its pre-run is FEXT's own
    found = find(blocks, [int(b) for b in bits[ENC_SKIP:]], arrangement=wiring(arrangement), layout="shielded",
                 start=0)
    out = {"bits": [np.concatenate([np.zeros(ENC_SKIP, int), np.asarray(b, dtype=int)]) for b in found["bits"]],
           "delta_s": float(found["delta_s"]), "xtalk_mv": float(found.get("xtalk_mv", float("nan"))),
           "stand_in": False}
    if len(out["bits"]) != 2 or any(len(b) != len(bits) for b in out["bits"]):
        raise ValueError("the model's aggressor stimulus does not give two streams as long as the victim's")
    return out


def stand_in_bundle(path, lone="model/channel.sp", source=ROOT):
    """A STAND-IN for the bundle's ladder: three lone channels with no coupling between lanes, so only the
    supplies couple. It builds and times the deck before the bundle's channel exists; never signed."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        "* STAND-IN bundle channel (written by bench/lane.py): three uncoupled lone channels, no crosstalk",
        f".include {Path(source) / lone}",
        ".subckt chan_bundle pa pb pc ra rb rc p1a p1b p1c r1a r1b r1c p2a p2b p2c r2a r2b r2c",
        "xv pa pb pc ra rb rc chan",
        "x1 p1a p1b p1c r1a r1b r1c chan",
        "x2 p2a p2b p2c r2a r2b r2c chan",
        ".ends chan_bundle"]) + "\n")
    return path


def wiring(arrangement):
    """The bundle's wiring of an arrangement with neighbours: quiet is wired as fext."""
    return "fext" if arrangement == "quiet" else arrangement


def bundle_of(arrangement):
    """Supply branches, the die whose node feeds the terminations, the transmitters' supply parameter and the
    bundle's instances (channel, neighbours' tx and term) inside the lane's subcircuit."""
    arrangement = wiring(arrangement)
    tx_die, term_die = ("tx", "rx") if arrangement == "fext" else ("rx", "tx")
    lines = ["xch pa pb pc ra rb rc p1a p1b p1c r1a r1b r1c p2a p2b p2c r2a r2b r2c chan_bundle"]
    for k, n in enumerate(NEIGHBOURS, 1):
        d = " ".join(f"{n}_d{i}" for i in range(8))
        near, far = f"p{k}a p{k}b p{k}c", f"r{k}a r{k}b r{k}c"
        send, end = (near, far) if arrangement == "fext" else (far, near)
        lines += [f"x{n} vdd_{n} vss {d} {n}_ck1g6i {n}_ck3g2i {n}_ck6g4i {n}_tx_rst {n}_iin {send} tx",
                  f"xt{k} vterm vss {end} rs{k} term"]
    ports = " ".join(f"vdd_{n} {' '.join(f'{n}_d{i}' for i in range(8))} {n}_ck1g6i {n}_ck3g2i {n}_ck6g4i "
                     f"{n}_tx_rst {n}_iin" for n in NEIGHBOURS) + " vterm"
    nets = " ".join(f"vdd_{tx_die}_{n} {' '.join(f'{n}_d{i}' for i in range(8))} {n}_ck1g6i {n}_ck3g2i "
                    f"{n}_ck6g4i {n}_tx_rst {n}_iin" for n in NEIGHBOURS) + f" vdie_{term_die}"
    return {"branches": {tx_die: list(NEIGHBOURS)}, "supply": f"vdd_{tx_die}", "lines": lines, "ports": ports,
            "nets": nets}


def _tagged(lines, tag):
    """The bench's source lines for a neighbour: every element and node name tagged (ck1g6i -> n1_ck1g6i)."""
    out = []
    for line in lines:
        tok = line.split(" ")
        tok[0] = f"{tok[0][0]}{tag}_{tok[0][1:]}"
        tok[1:3] = [x if x == "0" else f"{tag}_{x}" for x in tok[1:3]]
        out.append(" ".join(tok))
    return out


def neighbour_sources(nb, dc=False):
    """Each neighbour's bench clocks, data, reset and bias current: the victim's sources delta later (the same
    bench clocks, one bundle), its own bits; dc: clocks low, the first word and reset held (the pre-run, and the
    whole run of quiet)."""
    supply, delta = bundle_of(nb["arrangement"])["supply"], nb["delta_s"]
    dc = dc or nb["arrangement"] == "quiet"
    lines = []
    for n, bits in zip(NEIGHBOURS, nb["bits"]):
        if dc:
            lines += _tagged(txbench.data_sources(bits, supply, dc=True), n)
            lines += [f"R{n}_s{c} {n}_{c} 0 50" for c in ("ck1g6i", "ck3g2i", "ck6g4i")]
            lines.append(f"V{n}_txrst {n}_tx_rst 0 {{{supply}}}")
        else:
            lines += _tagged(txbench.clock_sources(supply, t0=T0 + delta), n)
            lines += _tagged(txbench.data_sources(bits, supply, t0=T0 + delta), n)
            rel = (TX_RST_END + delta) * 1e12
            lines.append(f"V{n}_txrst {n}_tx_rst 0 pwl(0 {{{supply}}} {rel:.1f}p {{{supply}}} {rel+10:.1f}p 0)")
        lines.append(f"I{n}_iin {supply}_{n} {n}_iin {I_BIAS_TX}")
    return lines


def bundle_subckt(arrangement, source=ROOT):
    """The victim lane as spice/lane.sp wires it (the same instance names), on the bundle's channel, with the
    two neighbours and their terminations: subckt lane_bundle, the lane's ports and the neighbours'."""
    text = re.sub(r"\n\+", " ", (Path(source) / "spice" / "lane.sp").read_text())
    head = re.search(r"(?im)^\.subckt\s+lane\s+(.*)$", text)
    body = re.search(r"(?ims)^\.subckt\s+lane\b.*?\n(.*?)^\.ends", text).group(1)
    lines = [line.strip() for line in body.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    keep = [line for line in lines if line.split()[0].lower() != "xch"]
    if head is None or len(keep) != len(lines) - 1:
        raise RuntimeError("lane.sp: no single channel instance xch in subckt lane")
    b = bundle_of(arrangement)
    return [f".subckt lane_bundle {head.group(1).strip()} {b['ports']}", *keep, *b["lines"], ".ends lane_bundle"]


def prerun_deck(bits, codes, source=ROOT, channel="model/channel.sp", vdd_tx=None, vdd_rx=None, mismatch=True,
                nb=None):
    """The DC operating point of the lane with the transmitter held in reset, with the same instance names as
    the lane: the whole tx (clocks low, d0..d7 at the first word, tx_rst high: the encoder in state A), the
    channel, term, the three comparators (cal 0, trim code 0) and bias_rx. Its node voltages become the lane
    run's initial conditions, so the TX common-mode loop starts settled (from all nodes at 0 it takes ~30 ns,
    doc/notes/070) and no start-up glitch of the encoder moves it. nb: the neighbours too, each transmitter
    in reset on its first word, on the bundle's channel with their terminations."""
    d = " ".join(f"d{i}" for i in range(8))
    trim = trim_nets()
    b = bundle_of(nb["arrangement"]) if nb else {"branches": None, "lines": ["xch pa pb pc ra rb rc chan"],
                                                "ports": "", "nets": ""}

    def trim_of(name):
        prefix, sign = TRIM_PREFIX[name]
        return " ".join([f"{prefix}{k}" for k in range(6)] + [sign])

    def cell(name):
        return f"cmp_{name}" if mismatch else "cmp"

    return "\n".join([
        "* TORIL lane bench, operating point with the transmitter in reset (written by bench/lane.py)",
        ".include header.spice",
        ".include cells.spice",
        f".include {source}/spice/tx.sp",
        f".include {Path(source) / channel}",
        f".include {Path(source) / SUPPLY}",
        ".options rshunt=1e9",
        f".subckt rx_dc vdd vss ra rb rc iin {trim}",
        "xterm vdd vss ra rb rc rs term",
        *[f"x{name} vdd vss {a} {b} vss vcal {trim_of(name)} cbias {name} {cell(name)}"
          for name, a, b in (("cab", "ra", "rb"), ("cbc", "rb", "rc"), ("cca", "rc", "ra"))],
        "xbias vdd vss iin cbias dbias vcal bias_rx",
        ".ends rx_dc",
        f".subckt lane_dc vdd_tx vdd_rx vss {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx iin_rx {trim} {b['ports']}",
        f"xtx vdd_tx vss {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx pa pb pc tx",
        *b["lines"],
        f"xrx vdd_rx vss ra rb rc iin_rx {trim} rx_dc",
        ".ends lane_dc",
        *supplies(vdd_tx, vdd_rx, branches=b["branches"]),
        *(neighbour_sources(nb, dc=True) if nb else []),
        *trim_sources(codes),
        *txbench.data_sources(bits, "vdd_tx", dc=True),
        *[f"Rs{n} {n} 0 50" for n in ("ck1g6i", "ck3g2i", "ck6g4i")],
        "Vtxrst tx_rst 0 {vdd_tx}",
        f"Iitx vdd_tx iin_tx {I_BIAS_TX}",
        f"Iirx vdd_rx iin_rx {I_BIAS_RX}",
        f"xlane vdd_tx vdd_rx 0 {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx iin_rx {trim} {b['nets']} lane_dc",
        *OP_CONTROL,
    ]) + "\n"


# an operating point that prints every node (the pre-runs)
OP_CONTROL = [".control", "set num_threads=1", "op", "print all", "echo lane_op_done = 1", "quit 0", ".endc", ".end"]

# the receiver's instances that the first pre-run solves, and the nets by which they drive the rest
RX_ANALOG = ("xterm", "xcab", "xcbc", "xcca", "xbias")
RX_HANDOVER = ("cab", "cbc", "cca", "dbias")


def rx_logic(source=ROOT):
    """The rest of the receiver, as rx.sp wires it: wta, tdd, sdly, the dividers and des."""
    text = re.sub(r"\n\+", " ", (source / "spice" / "rx.sp").read_text())
    body = re.search(r"(?ims)^\.subckt\s+rx\b.*?\n(.*?)^\.ends", text).group(1)
    lines = [line.strip() for line in body.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    keep = [line for line in lines if line.split()[0].lower() not in RX_ANALOG]
    if len(keep) == len(lines):
        raise RuntimeError("rx.sp: the receiver's analog instances were not found")
    return keep


def prerun_logic_deck(op, source=ROOT, vdd_rx=None):
    """The receiver's logic alone (rx_rst high, rx_hold low), its inputs held at the first pre-run's comparator
    outputs and dbias, with the lane's instance names: the states its latches settle in are the lane's
    operating point, so the lane's own solve starts with every node given (4 Newton iterations where it took
    568 with gmin stepping, about 90 CPU s at tt; doc/notes/073)."""
    q = " ".join(f"q{i}" for i in range(8))
    held = [f"V{n} {n} 0 {op[f'xlane.xrx.{n}']:.9g}" for n in RX_HANDOVER]
    return "\n".join([
        "* TORIL lane bench, operating point of the receiver's logic (written by bench/lane.py)",
        ".include header.spice",
        ".include cells.spice",
        f".include {Path(source) / SUPPLY}",
        ".options rshunt=1e9",
        f".subckt rx_logic vdd vss hold rst {q} rck1g6",
        *held,
        *rx_logic(source),
        ".ends rx_logic",
        f".subckt lane_logic vdd_rx vss rx_hold rx_rst {q} rck1g6",
        f"xrx vdd_rx vss rx_hold rx_rst {q} rck1g6 rx_logic",
        ".ends lane_logic",
        *supplies(None, vdd_rx, dies=("rx",)),
        "Vrxrst rx_rst 0 {vdd_rx}",
        "Vhold rx_hold 0 0",
        f"xlane vdd_rx 0 rx_hold rx_rst {q} rck1g6 lane_logic",
        # the rest state of tdd's one-shot loop, not its mid-rail point (bench/blocks_cmp.py REST)
        "Vrest_rckk xlane.xrx.xtdd.rckk 0 {vdd_rx}",
        *OP_CONTROL,
    ]) + "\n"


def node_values(log):
    """The pre-runs' `print all`: every node under xlane, the bias inputs and the received word."""
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^\s*((?:xlane\.[\w.]+)|iin_tx|iin_rx|q[0-7]|rck1g6)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


def initial_conditions(values):
    """One .ic line for every node that the pre-runs solved. Without `uic`, ngspice holds these nodes at their
    values while it solves the lane's operating point (the transistors' internal nodes, the channel's currents),
    then lets them go at t = 0 (doc/notes/070)."""
    if not any(name.startswith("xlane.") for name in values):
        raise RuntimeError("the operating-point pre-runs printed no node of the lane")
    return [f".ic v({name})={v:.6g}" for name, v in values.items()]


def deck(bits, tstop, codes, source=ROOT, channel="model/channel.sp", ic=(), vdd_tx=None, vdd_rx=None,
         stand_ins=False, mismatch=True, probes=(), nb=None):
    """The lane's transient: alone (subckt lane of spice/lane.sp on the lone channel) or, with nb, the middle
    lane of three (lane_bundle: the same instances on the bundle's channel, with the two neighbours)."""
    q = " ".join(f"q{i}" for i in range(8))
    d = " ".join(f"d{i}" for i in range(8))
    b = bundle_of(nb["arrangement"]) if nb else {"branches": None, "nets": ""}
    lines = [
        "* TORIL lane bench (written by bench/lane.py)",
        ".include header.spice",
        ".include cells.spice",
        # with the seeded comparators, rx comes with the cells (mismatched_cells)
        *[f".include {Path(source) / f}" for f in ("spice/tx.sp", *(() if mismatch else ("spice/rx.sp",)),
                                             "spice/lane.sp", channel)],
        f".include {Path(source) / SUPPLY}",
        f".options {OPTIONS_STAND_INS if stand_ins else OPTIONS}",
        # the run starts from the lane's operating point: every node held by .ic at the pre-runs' values (tx in
        # reset, the channel, term, cmp, bias_rx; then the receiver's logic), the internal nodes solved around them
        *supplies(vdd_tx, vdd_rx, branches=b["branches"]),
        *(bundle_subckt(nb["arrangement"], source) if nb else []),
    ]
    lines += txbench.clock_sources("vdd_tx")
    lines += txbench.data_sources(bits, "vdd_tx")
    lines += [
        f"Vtxrst tx_rst 0 pwl(0 {{vdd_tx}} {TX_RST_END*1e12:.1f}p {{vdd_tx}} {TX_RST_END*1e12+10:.1f}p 0)",
        f"Vrxrst rx_rst 0 pwl(0 {{vdd_rx}} {RX_RST_END*1e12:.1f}p {{vdd_rx}} {RX_RST_END*1e12+10:.1f}p 0)",
        "Vhold rx_hold 0 0",
        "Vcal cal 0 0",
        f"Iitx vdd_tx iin_tx {I_BIAS_TX}",
        f"Iirx vdd_rx iin_rx {I_BIAS_RX}",
        *trim_sources(codes),
        *(neighbour_sources(nb) if nb else []),
        *ic,
        f"xlane vdd_tx vdd_rx 0 {d} ck1g6i ck3g2i ck6g4i tx_rst iin_tx rx_hold rx_rst cal iin_rx {trim_nets()} {q} "
        f"rck1g6 {b['nets']} {'lane_bundle' if nb else 'lane'}",
        ".control",
        "set num_threads=1",
        # keep only the vectors that the bench measures (all nodes of the lane would take gigabytes)
        "save " + " ".join(probes_of(nb) + list(probes)),
        f"tran {TSTEP*1e12:.2f}p {tstop*1e12:.1f}p 0 {(TMAX_STAND_INS if stand_ins else TMAX)*1e12:.2f}p",
        "linearize",
        "wrdata lane_waves.txt " + " ".join(probes_of(nb)),
        *([f"wrdata lane_probes.txt {' '.join(probes)}"] if probes else []),
        "echo lane_run_done = 1",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PROBES = (["v(xlane.xtx.sa)", "v(xlane.xtx.sb)", "v(xlane.xtx.sc)", "v(xlane.ra)", "v(xlane.rb)", "v(xlane.rc)",
           "v(xlane.xrx.rck)", "v(xlane.xrx.rdat)", "v(xlane.xrx.ck6g4r)", "v(rck1g6)"]
          + [f"v(q{i})" for i in range(8)] + ["i(vi_tx)", "v(vdd_tx)", "i(vi_rx)", "v(vdd_rx)"]
          + ["v(xlane.xrx.cab)", "v(xlane.xrx.cbc)", "v(xlane.xrx.cca)"])
COLS = (["sa", "sb", "sc", "ra", "rb", "rc", "rck", "rdat", "ck6g4r", "rck1g6"] + [f"q{i}" for i in range(8)]
        + ["ivdd_tx", "vdd_tx", "ivdd_rx", "vdd_rx", "cab", "cbc", "cca"])


# with neighbours: their encoders' outputs (the model's aggressor symbols) and their supply nodes
NEIGHBOUR_PROBES = [f"v(xlane.x{n}.s{w})" for n in NEIGHBOURS for w in "abc"]
NEIGHBOUR_COLS = [f"{n}_s{w}" for n in NEIGHBOURS for w in "abc"]


def probes_of(nb):
    return PROBES + (NEIGHBOUR_PROBES if nb else [])


def read_waves(path):
    """The waves of a run, alone or with neighbours (told by the number of columns)."""
    data = np.loadtxt(path)
    t = data[:, 0]
    cols = COLS + (NEIGHBOUR_COLS if data.shape[1] == 2 * (len(COLS) + len(NEIGHBOUR_COLS)) else [])
    if data.shape[1] != 2 * len(cols):
        raise RuntimeError(f"{path}: {data.shape[1]} columns, not the bench's {2 * len(cols)}")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(cols)}
    return t, waves


# ---- figures -----------------------------------------------------------------------------------------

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
    """Eye height at the comparator inputs on the TX's own symbol times (the plan of record's definition)."""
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
    """Energy over whole 1.6 GHz cycles after start-up, over the bits sent in them: the lane's own, each die's
    grid branch current (Vi_tx, Vi_rx) times the lane's own vdd node, so a neighbour's current on the same die
    node is never counted and the bench clocks and data sources are outside."""
    ncyc = int((tstop - ENERGY_START) / T1G6)
    if ncyc < 8:
        raise ValueError("too few 1.6 GHz cycles after start-up for the energy")
    p = measure.supply_power(w["vdd_tx"], w["ivdd_tx"]) + measure.supply_power(w["vdd_rx"], w["ivdd_rx"])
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


def sent_errors(t, w, vdd, bits, prefix=""):
    """Symbols of a lane's encoder that differ from its bits walked from state A (bit ENC_SKIP the first), over
    the bits sent: (errors, symbols compared)."""
    s = t > TX_RST_END / 2
    _, states = measure.symbol_states(t[s], w[f"{prefix}sa"][s], w[f"{prefix}sb"][s], w[f"{prefix}sc"][s], vdd / 2)
    want = np.asarray(model.walk([int(b) for b in bits[ENC_SKIP:]], 0))
    n = min(len(want), len(states))
    return int(np.count_nonzero(states[:n] != want[:n])) + (len(want) - n), n


def held_neighbours(sym_t):
    """The neighbours of quiet as the model takes them: each holding state A from the victim's first symbol on."""
    return [(sym_t[:1], np.zeros(1, dtype=int)) for _ in NEIGHBOURS]


def held_errors(t, w, vdd, prefix):
    """Samples, over the whole run, where a held lane's encoder is not in state A (sa high, sb and sc low)."""
    a, b, c = (w[f"{prefix}s{x}"] > vdd / 2 for x in "abc")
    return int(np.count_nonzero(~a | b | c))


def _neighbours(t, w, vdd, nb, bits):
    """Each neighbour sent the bits it was given (its encoder's states, as the victim's), or with quiet held state
    A for the whole run: a neighbour that sent other symbols, or fewer, makes the run no test of the bundle."""
    out = {}
    try:
        held = NEIGHBOURS if nb["arrangement"] == "quiet" else ()
        for n in held:
            out[f"{n}_held_errors"] = held_errors(t, w, vdd, f"{n}_")
        for name, prefix, b in (("victim", "", bits), *((n, f"{n}_", nb) for n, nb in zip(NEIGHBOURS, nb["bits"])
                                                        if n not in held)):
            out[f"{name}_symbol_errors"], out[f"{name}_symbols"] = sent_errors(t, w, vdd, b, prefix)
    except ValueError as err:
        raise RuntimeError(f"a lane sent no symbol: {err}") from err
    wrong = {k: v for k, v in out.items() if k.endswith("_symbol_errors") and v}
    moved = {k: v for k, v in out.items() if k.endswith("_held_errors") and v}
    if moved:
        raise RuntimeError(f"a quiet neighbour's encoder left state A: {moved} samples")
    if wrong:
        raise RuntimeError(f"the lanes' encoders did not send their bits: {wrong}")
    return out


def analyse(t, w, bits, vdd_tx, vdd_rx, tstop, vdd_nb=None, nb=None):
    """Every figure of the run. A figure that can't be decided is left out (its row then fails as unmeasured)
    and named in the returned list of problems; the run itself must have reached its stop time."""
    if t[-1] < tstop * 0.999:
        raise RuntimeError(f"the run stopped at {t[-1]*1e9:.3f} ns of {tstop*1e9:.3f} ns")
    half = vdd_rx / 2
    out, problems = {}, []
    if nb is not None:
        out.update(_neighbours(t, w, vdd_nb or vdd_tx, nb, bits))
    for name, part in (("bit errors", lambda: _bits(t, w, bits, half)), ("eye height", lambda: _eye(t, w, vdd_tx)),
                       ("pulse widths", lambda: _pulses(t, w, half)), ("energy", lambda: _energy(t, w, tstop)),
                       ("sampling edge", lambda: _sampling(t, w, half)), ("q delay", lambda: _q_delay(t, w, half))):
        try:
            out.update(part())
        except ValueError as err:
            problems.append(f"{name}: {err}")
    return out, problems


def plot_eye(t, w, vdd, path, run=None):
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
    if run:
        fig.text(0.005, 0.005, run, fontsize=5, color="0.4")
    fig.savefig(path)


def _states_after(t, w, vdd, prefix=""):
    s = t > TX_RST_END / 2
    sym_t, sym_s = measure.symbol_states(t[s], w[f"{prefix}sa"][s], w[f"{prefix}sb"][s], w[f"{prefix}sc"][s],
                                         vdd / 2)
    keep = sym_t > MEAS_START
    return sym_t[keep], sym_s[keep]


# ---- the run -----------------------------------------------------------------------------------------

def run_lane(text, folder, header, cells, tstop):
    """The lane's transient. ngspice may end a run on "timestep too small" at a step of round-off size as it
    lands on its stop time (doc/notes/075); the transient runs TAIL past the last time the figures use, and such
    an abort is taken as the end only there, past tstop, with nothing else wrong in the log."""
    try:
        return spicerun.run_deck(text, folder, header_text=header, extra_files={"cells.spice": cells})
    except RuntimeError:
        log = (folder / "run.log").read_text()
        stops = [float(x) for x in re.findall(r"Timestep too small; time = ([-+0-9.eE]+)", log)]
        others = [m.group(0) for m in spicerun.ERROR.finditer(log)
                  if not re.match(r"(Timestep too small|simulation\(s\) aborted)", m.group(0).strip())]
        if len(stops) == 1 and stops[0] >= tstop and not others and not spicerun.FAILED.search(log):
            print(f"lane: ngspice stopped on a time step too small at {stops[0]*1e9:.4f} ns, past the "
                  f"figures' last time {tstop*1e9:.4f} ns", file=sys.stderr)
            return log
        raise


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="TORIL lane bench",
        epilog="Under signoff both dies take the corner's vdd. The stand-ins of model/behavioural/ (--behavioural) "
               "close the loop first and never give a signed figure.")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--behavioural", default=os.environ.get("TORIL_BEHAVIOURAL", ""),
                    help="comma list of blocks replaced by their stand-ins, or 'all'")
    ap.add_argument("--out", help="run folder (by hand; default build/run/lane-CORNER)")
    ap.add_argument("--words", type=int, default=NWORDS)
    ap.add_argument("--analyse-only", action="store_true", help="by hand: measure the waveforms of the last run")
    ap.add_argument("--probe", action="append", default=[],
                    help="by hand: a further vector to save, e.g. v(xlane.xrx.xdes.xbb1x) (lane_probes.txt)")
    ap.add_argument("--plot", help="by hand: write an eye plot (PNG) of the run to this path")
    ap.add_argument("--channel", default="model/channel.sp", help="the channel model (path from the root)")
    ap.add_argument("--vdd-tx", type=float, help="by hand: the transmitter's supply, V (default the corner's vdd)")
    ap.add_argument("--vdd-rx", type=float, help="by hand: the receiver's supply, V (default the corner's vdd)")
    ap.add_argument("--skew-ps", type=float, default=0.0,
                    help="by hand: delay wire A's far end by this much (second review, case 4)")
    ap.add_argument("--wscale", type=float, help="by hand: the wire-load multiple instead of the corner's (2: doubled)")
    ap.add_argument("--codes", help="by hand: the three trim codes cab,cbc,cca instead of the logic's search")
    ap.add_argument("--no-model", action="store_true",
                    help="by hand, with --codes: skip the model part (blocks, model, calibration); the transistor "
                         "lane alone, with no agreement figures")
    ap.add_argument("--source", type=Path, default=ROOT,
                    help="by hand: read spice/ and the channel from this copy of the project (default its root)")
    ap.add_argument("--arrangement", choices=ARRANGEMENTS, default=SIGNOFF_ARRANGEMENT,
                    help="by hand: alone, or the middle lane of three with the neighbours sending from the same "
                         "die (fext) or from the receive die (next), or fext's deck with them held in reset (quiet); "
                         "default the sign-off's, "
                         f"{SIGNOFF_ARRANGEMENT}")
    ap.add_argument("--alone", action="store_true",
                    help="by hand: the lane alone on the lone channel (the same supply network), no neighbours")
    ap.add_argument("--next", action="store_true", help="by hand: --arrangement next")
    ap.add_argument("--quiet", action="store_true",
                    help="by hand: --arrangement quiet, the FEXT deck with the neighbours held in reset")
    ap.add_argument("--delta-ps", type=float,
                    help="by hand: the neighbours' phase after the victim instead of the model's worst")
    args = ap.parse_args(argv)
    arrangement = "alone" if args.alone else "next" if args.next else "quiet" if args.quiet else args.arrangement
    if os.environ.get("SIGNOFF_DIR"):
        if (args.alone or args.next or args.quiet or args.delta_ps is not None
                or args.arrangement != SIGNOFF_ARRANGEMENT):
            ap.error("--arrangement, --alone, --next, --quiet and --delta-ps are for runs by hand")
    if args.alone + args.next + args.quiet > 1:
        ap.error("one of --alone, --next and --quiet")
    behavioural = CELLS if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        ap.error(f"no such block: {', '.join(sorted(unknown))}")
    if behavioural and (args.vdd_tx is not None or args.vdd_rx is not None):
        ap.error("the stand-ins run on the header's one vdd: no --vdd-tx, --vdd-rx with --behavioural")
    if args.no_model and not args.codes:
        ap.error("--no-model needs --codes")
    if arrangement != "alone" and (behavioural or args.skew_ps or args.channel != "model/channel.sp"):
        ap.error("--behavioural, --skew-ps and --channel are for the lane alone (--alone)")

    # run folder, header and supply
    if os.environ.get("SIGNOFF_DIR"):
        if (args.vdd_tx is not None or args.vdd_rx is not None or args.source != ROOT or args.skew_ps or args.codes
                or args.wscale or args.no_model):
            ap.error("--vdd-tx, --vdd-rx, --source, --skew-ps, --codes, --wscale and --no-model are for runs by hand")
        folder = Path(os.environ["SIGNOFF_DIR"]) / "lane_run"
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        tag = f"-wscale{args.wscale:g}" if args.wscale else ""
        tag += "" if arrangement == "alone" else f"-{arrangement}"
        folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"lane-{args.corner}{tag}"
        header = spicerun.header(args.corner, {"wscale": args.wscale} if args.wscale else None)
        vdd = float(spicerun.corners()[args.corner]["vdd"])
    progress.start("lane", progress.corner_tag(args.corner, args.wscale, args.vdd_tx, args.vdd_rx)
                   + ("" if arrangement == "alone" else f" {arrangement}"))

    # stimulus, cells and channel
    bits = prbs.prbs7(8 * args.words)
    tstop = T0 + args.words * T1G6 + 0.8e-9
    source = args.source.resolve()
    cells = netlist_text(behavioural, source)
    channel = args.channel
    if args.skew_ps:
        channel = folder.parent / (folder.name + "_channel.sp")
        channel.parent.mkdir(parents=True, exist_ok=True)
        channel.write_text(skewed_channel((source / args.channel).read_text(), args.skew_ps * 1e-12))
    stand_in_channel = False
    if arrangement != "alone":
        channel = BUNDLE_CHANNEL
        if not (source / BUNDLE_CHANNEL).exists():
            stand_in_channel = True
            channel = stand_in_bundle(folder.parent / (folder.name + "_bundle_stand_in.sp"), source=source)
    bundle_file = folder.parent / (folder.name + "_bundle.json")
    nb = None
    mismatch = not behavioural
    run_cells = mismatched_cells(cells, source) if mismatch else cells
    vdd_tx = args.vdd_tx if args.vdd_tx is not None else vdd
    vdd_rx = args.vdd_rx if args.vdd_rx is not None else vdd
    simulate = not args.analyse_only or bool(os.environ.get("SIGNOFF_DIR"))
    model_folder = folder.parent / (folder.name + "_model")
    blocks, model_figures, lane_cal = None, {}, {}
    t0 = os.times()

    # the model part, then the lane's decks
    if simulate:
        try:
            # the stand-ins keep code 0 and have no model of their own
            if mismatch and not args.no_model:
                corner = model_bench.corner_of(args.corner)
                if args.wscale:
                    corner["wscale"] = args.wscale
                blocks, model_figures, lane_cal = model_part(model_folder, header, cells, corner)
            codes = {name: lane_cal[name][0] if lane_cal else 0 for name in MISMATCH_SEEDS}
            if args.codes:
                codes = dict(zip(MISMATCH_SEEDS, (int(c) for c in args.codes.split(","))))
            if arrangement != "alone":
                nb = dict(aggressor_stimulus(blocks, bits, arrangement), arrangement=arrangement,
                          stand_in_channel=stand_in_channel)
                if args.delta_ps is not None:
                    nb["delta_s"], nb["delta_by_hand"] = args.delta_ps * 1e-12, True
                if os.environ.get("SIGNOFF_DIR") and (nb["stand_in"] or stand_in_channel):
                    raise RuntimeError("the bundle's channel or the model's aggressor stimulus is missing: "
                                       "the sign-off takes no stand-in")
                for name, what in (("stand_in", "the stand-in aggressor stimulus"),
                                   ("stand_in_channel", "the stand-in bundle channel, no crosstalk")):
                    if nb[name]:
                        print(f"lane: NOT A SIGNED RUN: {what} (bench/lane.py)", file=sys.stderr)
                bundle_file.parent.mkdir(parents=True, exist_ok=True)
                bundle_file.write_text(json.dumps({k: ([[int(x) for x in b] for b in v] if k == "bits" else v)
                                                   for k, v in nb.items()}))
            t0 = os.times()                    # the lane decks' own time from here
            progress.phase("operating point, transmitter in reset")
            op = node_values(spicerun.run_deck(prerun_deck(bits, codes, source, channel, args.vdd_tx,
                                                           args.vdd_rx, mismatch, nb),
                                               folder.parent / (folder.name + "_op"), header_text=header,
                                               extra_files={"cells.spice": run_cells}))
            progress.phase("operating point, receiver logic")
            op.update(node_values(spicerun.run_deck(prerun_logic_deck(op, source, args.vdd_rx),
                                                    folder.parent / (folder.name + "_oplogic"), header_text=header,
                                                    extra_files={"cells.spice": cells})))
            text = deck(bits, tstop + TAIL, codes, source, channel, initial_conditions(op), args.vdd_tx,
                        args.vdd_rx, stand_ins=bool(behavioural), mismatch=mismatch, probes=args.probe, nb=nb)
            progress.phase(f"transient of {len(bits)} bits, {(tstop + TAIL) * 1e9:.1f} ns")
            log = run_lane(text, folder, header, run_cells, tstop)
        except (RuntimeError, ValueError, KeyError, OSError) as err:
            print(f"lane: {type(err).__name__}: {err}", file=sys.stderr)
            return 1
    else:
        log = (folder / "run.log").read_text()
        if mismatch and (model_folder / "blocks.json").exists():
            blocks = json.loads((model_folder / "blocks.json").read_text())
        if arrangement != "alone":
            nb = json.loads(bundle_file.read_text())
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    if "lane_run_done = 1" not in log:
        print("lane: ngspice did not reach the end of its control block", file=sys.stderr)
        return 1

    # figures
    progress.phase("figures")
    t, w = read_waves(folder / "lane_waves.txt")
    try:
        res, problems = analyse(t, w, bits, vdd_tx, vdd_rx, tstop, vdd_rx if arrangement == "next" else vdd_tx, nb)
    except RuntimeError as err:
        print(f"lane: {err}", file=sys.stderr)
        return 1

    # the model on the lane's own symbols
    if blocks is not None:
        trips = [lane_cal[name][2] if lane_cal else 0.0 for name in MISMATCH_SEEDS]
        if args.codes or not lane_cal:
            print("lane: the model's decision times take trip points 0 (codes given by hand or not re-found)",
                  file=sys.stderr)
            trips = [0.0, 0.0, 0.0]
        try:
            res.update(agreement_figures(blocks, t, w, vdd_tx, vdd_rx, trips, arrangement))
        except ValueError as err:
            problems.append(f"model agreement: {err}")
    for problem in problems:
        print(f"lane: not measured: {problem}", file=sys.stderr)
    if args.plot:
        plot_eye(t, w, vdd_tx, args.plot,
                 "run: python3 bench/lane.py " + " ".join(argv if argv is not None else sys.argv[1:]))

    # output
    for name in MODEL_FIGURES:
        if name in model_figures:
            res[f"model_{name}"] = model_figures[name]
    for name, (code, flag, residual) in lane_cal.items():
        res[f"seed_{name}"] = MISMATCH_SEEDS[name]
        res[f"code_{name}"] = code
        res[f"flag_{name}"] = int(flag)
        res[f"residual_{name}_mv"] = residual * 1e3
    if nb is not None:
        res["neighbours"] = len(NEIGHBOURS)
        res["neighbours_next"] = int(arrangement == "next")
        if arrangement == "quiet":             # by hand only: the sign-off's figures stay as they were
            res["neighbours_quiet"] = 1
        res["delta_ps"] = nb["delta_s"] * 1e12
        if nb["xtalk_mv"] == nb["xtalk_mv"]:
            res["model_xtalk_mv"] = nb["xtalk_mv"]
        res["stand_in_stimulus"] = int(nb["stand_in"])
        res["stand_in_channel"] = int(nb["stand_in_channel"])
        if nb.get("delta_by_hand"):
            res["delta_by_hand"] = 1
    res["sim_cpu_s"] = cpu
    res["bits_simulated"] = len(bits)
    if behavioural:
        res["behavioural_blocks"] = len(behavioural)
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
