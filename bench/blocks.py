# ======================================================================================================
# blocks.py: the model's block measurements at one corner
# ======================================================================================================
"""Block measurements of the statistical model (the plan of record, "Model"), at the corner of the header.

measure(folder, header, cells, corner) runs each deck in its own sub-folder of folder, one after another, on
the transistor cells of `cells` (signoff's $SIGNOFF_NETLIST, or spice/CELL.sp by hand) and returns the blocks
dict (SI units). By hand:  python3 bench/blocks.py --corner tt [--out build/run/blocks-tt]
writes blocks.json there and prints one line a figure.

Decks (CPU seconds of each in the dict's cpu_s):
cmp_trip_nominal, cmp_trip, cmp_trip_pos, cmp_trip_neg, cmp_transfer   one comparator on its own bias_rx,
           servo operating points (inp - inn = 10 (vdd/2 - out)): at codes 0, +63 and -63 the trip at vcal (the
           calibration's level) and at both crossing levels, with +5 mV delvtrand on each device in turn (the
           trim decoder's devices, whose threshold moves only a logic level at a rail, are not run: 0), and
           each device's current; at every code the trip at the full crossing and the trim paths' currents,
           each code a circuit of its own whose nodeset is put together from the three ends' operating points
           and the decoder's switch-level logic (no gmin stepping; doc/notes/190, 191)
cmp_start, cmp_cases_8mV, cmp_cases_4mV, cmp_cases_2mV   12 comparators, each on its own bias_rx, from their
           start states' operating points, inputs driven by linear ramps from the crossing levels (the away
           kind: the comparator that is not deciding), out loaded by the wta's gates, one run per overdrive,
           each stopped once its outputs have settled near their new rail; four more for the input capacitance
           (AC), solved with the start states (KLU, then Sparse; doc/notes/192, 193)
drv_ac     drv in state A into the channel and term (Norton currents, pad levels), and two more with their pads
           held at those levels by VCVS (output capacitance, AC), all three on one operating point
drv        txck + ser + enc + drv + bias_tx on the lane's bench clocks, PRBS7, the pads held at their common level
cmp_walk_op, cmp_walk   three comparators on one bias_rx, wta, tdd and sdly as rx.sp wires them, ra rb rc
           carrying the model's own pad waves (drv, term and c_in above) over a de Bruijn walk: the full and half
           cases; the operating point first under the default tolerances (KLU, then Sparse, then rshunt 1e8)
rx_back    wta + tdd + sdly + div x3 + des as rx.sp wires them, on comparator-like edges; from tdd's hold chain
           on the same waves, the shortest win at which the old winner's hold still works (hold_needs)
div_low    the first divider behind sdly on rck pulses of one width a copy: the need by bisection over the
           widths, a run a step (div_low_1 ..., their CPU summed under div_low)
des_op, des_win   des's 1:2 latches on their div: its operating point, then one run that bisects the window's
           setup and hold edges on a 0.5 ps grid, each probe two ck6g4r periods at one x (all four kinds of trial),
           pausing after each step to read the latches and place the next moves
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import junction, measure as wm, model, offset, prbs, spicerun, txbench  # noqa: E402

CELLS = ["txck", "ser", "enc", "drv", "bias_tx", "term", "cmp", "bias_rx", "wta", "tdd", "sdly", "div", "des"]
UI = 78.125e-12
WIRE = "{0.15f*wscale*cfac}"

# ---- crossing levels (the driver's loop, spice/drv.sp; as bench/offset.py) ---------------------------
RS_RATIO, RS_OFFSET = 0.32, 5e-3
SWING_HIGH, SWING_LOW = 0.100, 0.050

# ---- comparator -----------------------------------------------------------------------------------------
IIN_RX = 20e-6
SERVO_GAIN = 10
DVT = 5e-3                    # sensitivity step
RAMPS = (8e-12, 30e-12)       # away cases; 16 ps lies within 0.7 ps of their log-slope line at tt
AWAY_R = (2e-3, 4e-3, 8e-3)   # overdrive of the comparator that is not deciding
CASE_START = 10e-12           # ramps start here; the operating point is the start state itself (doc/notes/192)
CASE_STOP = 250e-12           # the cap: the 2 mV away case decides by ~190 ps at ss_hot; later is null
CASE_SETTLED = 0.25           # the run stops once every output lies within this share of vdd of its new rail
CASE_TMAX = 1e-12             # largest step (doc/notes/100)
CIN_FREQ = 3.2e9
CIN_DIF = 20e-3


def levels(vdd, rfac):
    """Receiver-side levels: star rs, V_H, V_L and the two crossing common modes."""
    rs = RS_RATIO * vdd + RS_OFFSET
    vh, vl = rs + SWING_HIGH * rfac, rs - SWING_LOW * rfac
    return {"rs": rs, "vh": vh, "vl": vl, "full": (vh + vl) / 2, "half": vl}


def corner_of(name):
    c = spicerun.corners()[name]
    p = c.get("params", {})
    return {"name": name, "vdd": float(c["vdd"]), "temp": float(c["temp"]), "rfac": float(p.get("rfac", 1)),
            "cfac": float(p.get("cfac", 1)), "wscale": float(p.get("wscale", 1))}


def cells_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS)


# ---- running ----------------------------------------------------------------------------------------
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


# ---- comparator: servo operating points ----------------------------------------------------------------
LINES = ["t0", "t1", "t2", "t3", "t4", "t5", "sg"]


def load(k, o):
    """The wta's gates on a comparator output: two 2-fin rvt inverters (as bench/cmp_delay.sp)."""
    return [f"Nla{k} z{k} {o} 0 0 nmos_rvt nfin=2 m=2", f"Nlb{k} z{k} {o} vdd vdd pmos_rvt nfin=2 m=2",
            f"Cwz{k} z{k} 0 {WIRE}"]


def code_alters(code, vdd):
    """alter lines that set the seven code lines (bench inputs, DC sources) to a signed code."""
    return [f"alter v{n} dc = {vdd * b:.6g}" for n, b in zip(LINES, offset.code_lines(code))]


def trip_body(cm):
    """One comparator: servo inp - inn = gain (vdd/2 - out) + dif."""
    return ["vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}", f"vgain gain 0 {SERVO_GAIN}", f"vcm cm 0 {cm:.6g}",
            "vdif dif 0 0", "vcalc calc 0 0", f"iin vdd iin {IIN_RX:g}", "Cwi iin 0 " + WIRE,
            "xb vdd 0 iin cbias dbias vcal bias_rx", *[f"v{n} {n} 0 0" for n in LINES],
            f"Bp pp 0 V = v(cm) + 0.5*(v(gain)*(v(half) - v(out)) + v(dif))",
            f"Bn pn 0 V = v(cm) - 0.5*(v(gain)*(v(half) - v(out)) + v(dif))",
            "Cwp pp 0 " + WIRE, "Cwn pn 0 " + WIRE,
            "xc vdd 0 pp pn calc vcal t0 t1 t2 t3 t4 t5 sg cbias out cmp"] + load("", "out")


def trip_echo(tag, extra=()):
    """A servo operating point and its trip line; extra lines (echoes of its op values) before the plot goes."""
    return ["op", "let tv = v(pp) - v(pn)", "let ov = v(out)", f"echo \"trip {tag} $&tv $&ov\"", *extra,
            "destroy all"]


def ids_echo(tag, names):
    """Echo lines of each named device's drain current (BSIM-CMG's ids) at the last operating point."""
    lines = []
    for k, name in enumerate(names):
        lines += [f"let ids{k} = @n.xc.{name.lower()}[ids]", f"echo \"ids {tag} {name} $&ids{k}\""]
    return lines


TRIP = re.compile(r"^trip (\S+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", re.M)
IDS = re.compile(r"^ids (\S+) (\S+) ([-+0-9.eE]+)\s*$", re.M)
NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def parse_trips(log, vdd, expected, lock=0.05):
    """{tag: trip (V)} from `trip TAG dif out` lines; every expected tag once, out within lock of vdd/2 (a
    servo that did not lock leaves out at a rail)."""
    found = {}
    for m in TRIP.finditer(log):
        tag, dif, out = m.group(1), float(m.group(2)), float(m.group(3))
        if tag in found:
            raise RuntimeError(f"trip {tag} printed twice")
        if not (np.isfinite(dif) and abs(out - vdd / 2) <= lock):
            raise RuntimeError(f"trip {tag}: the servo did not lock (out {out:.4f} V)")
        found[tag] = dif
    missing = [t for t in expected if t not in found]
    if missing:
        raise RuntimeError(f"trip points missing: {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    return found


def parse_ids(log, tags, names):
    """{tag: {device: drain current (A)}} from `ids TAG DEVICE value` lines: every tag and device once, finite."""
    found = {}
    for m in IDS.finditer(log):
        tag, name, value = m.group(1), m.group(2), float(m.group(3))
        if name in found.setdefault(tag, {}):
            raise RuntimeError(f"ids {tag} {name} printed twice")
        if not np.isfinite(value):
            raise RuntimeError(f"ids {tag} {name} is not finite")
        found[tag][name] = value
    for tag in tags:
        missing = [n for n in names if n not in found.get(tag, {})]
        if missing:
            raise RuntimeError(f"drain currents missing at {tag}: {', '.join(missing[:5])}")
    return found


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


# the trim's two ends and code 0: every device's trip sensitivity is measured at each (cmp_trip)
ENDS = {"zero": 0, "pos": offset.MAX_CODE, "neg": -offset.MAX_CODE}
CMP_LEVELS = ("cal", "full", "half")     # calibration ties both inputs to vcal; the residual counts at the crossings
SWITCH_OFF = 0.1                         # a DAC path: at code 0 under 10 % of its current at an end (an off
                                         # base cell leaks 2.3 % of its on current at ss_hot)
SWITCH_FLOOR = 1e-7                      # A; a DAC path carries more at its end (a base cell ~1 uA), a
                                         # decoder gate's leakage less (up to tens of nA at ss_hot)


def switched_devices(ids, names):
    """The devices the code switches (the DAC's unit paths and its steering): at code 0 they carry under
    SWITCH_OFF of their current at +63 or -63 (at least SWITCH_FLOOR there). Decoder gates carry no current at
    any code and are left out (their trip sensitivity is nil)."""
    out = []
    for n in names:
        end = max(abs(ids["pos"][n]), abs(ids["neg"][n]))
        if end >= SWITCH_FLOOR and abs(ids["zero"][n]) < SWITCH_OFF * end:
            out.append(n)
    return out


def on_fractions(ids_code, ids_end, names, m=offset.MAX_CODE):
    """{device: [fraction on at codes -m..m]}: its drain current at the code over its current at that sign's
    end (+m for codes >= 0, -m below); 0 on a side where the device carries under SWITCH_FLOOR at the end."""
    out = {}
    for n in names:
        row = []
        for c in range(-m, m + 1):
            end = ids_end["pos" if c >= 0 else "neg"][n]
            row.append(ids_code[f"code{c}"][n] / end if abs(end) >= SWITCH_FLOOR else 0.0)
        out[n] = row
    return out


# ---- comparator: the trim decoder's logic and each code's operating point ---------------------------------
# A servo operating point converges in a few Newton steps from a .nodeset near its solution and falls back to gmin
# stepping (0.4-1 s a point) from one that is not (doc/notes/101, 190). Each code's nodeset is put together from
# the three solved ends: the decoder's nets at the rail the code puts them on (switch-level logic on the cell's own
# netlist), each trim path's nets at the end's values where the code switches that path on and at code 0's where
# off, every other net moved linearly in |code| from code 0 to that sign's end.
CODE_PORTS = ("trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "sgn")
HELD_LOW = ("cal",)           # cmp's inputs held at 0 in these decks (cal: the pads pass)
RAILS = ("vdd", "vss")


def cmp_graph(cells):
    """(ports, [(name, 'n'|'p', drain, gate, source)]) of cmp's transistors."""
    head, body = offset.subckt(cells, "cmp")
    devs = []
    for line in body:
        if offset.DEVICE.match(line):
            w = line.split()
            devs.append((w[0], w[5][0].lower(), w[1], w[2], w[3]))
    return head.split()[2:], devs


def root(parent, a):
    """The root of net a in a union-find forest (parent: {net: net}), a added as its own root if new."""
    parent.setdefault(a, a)
    while parent[a] != a:
        a = parent[a]
    return a


def logic_levels(devs, inputs):
    """Switch-level logic: {net: 0/1} for the inputs, the rails and every net joined to a rail through devices
    that nets of known level turn on (an nmos by 1, a pmos by 0). Raises where a net joins both rails."""
    known = {"vdd": 1, "vss": 0, **inputs}
    while True:
        parent = {}

        def find(a):
            return root(parent, a)
        for _, kind, d, g, s in devs:
            if g in known and known[g] == (1 if kind == "n" else 0):
                a, b = find(d), find(s)
                if a != b:
                    parent[a] = b
        groups = {}
        for net in list(parent):
            groups.setdefault(find(net), []).append(net)
        new = dict(known)
        for nets in groups.values():
            level = {known[r] for r in nets if r in RAILS}
            if len(level) > 1:
                raise ValueError(f"cmp logic: {', '.join(sorted(nets))} join both rails")
            for n in nets:
                if level and n not in RAILS and n not in inputs:
                    new[n] = next(iter(level))
        if new == known:
            return known
        known = new


def code_logic(devs, code):
    return logic_levels(devs, {**dict(zip(CODE_PORTS, offset.code_lines(code))), **{n: 0 for n in HELD_LOW}})


def logic_devices(devs, ports, m=offset.MAX_CODE):
    """The devices whose drain and source are rails or decoder nets (a net some code puts at a rail): their
    threshold moves only a logic level that sits at a rail, never the trip (measured: |s| <= 2e-5, the trip's
    print resolution over 5 mV, at every level and end at tt and ss_cold; doc/notes/191)."""
    nets = set(RAILS)
    for code in range(-m, m + 1):
        nets |= {n for n in code_logic(devs, code) if n not in ports}
    return [name for name, _, d, _, s in devs if d in nets and s in nets]


def trim_paths(devs, ports):
    """{switch device: its path's internal nets}: nets joined through devices gated by analog nets, reached from
    the rest of the cell only through one device gated by a decoder net (the switch of a DAC unit)."""
    logic = set()
    for code in (0, offset.MAX_CODE, -offset.MAX_CODE):
        logic |= set(code_logic(devs, code))
    parent = {}

    def find(a):
        return root(parent, a)
    inner = [n for _, _, d, _, s in devs for n in (d, s) if n not in ports and n not in logic]
    for n in inner:
        find(n)
    for _, _, d, g, s in devs:
        if g not in logic and d in parent and s in parent and find(d) != find(s):
            parent[find(d)] = find(s)
    comps = {}
    for n in parent:
        comps.setdefault(find(n), set()).add(n)
    out = {}
    for nets in comps.values():
        edge = [name for name, _, d, g, s in devs if g in logic and (d in nets) != (s in nets)]
        if len(edge) == 1:
            out[edge[0]] = nets
    return out


def code_nodeset(devs, ports, code, vdd, ref, inst="xc"):
    """.nodeset of the servo deck at a code, from ref = {end: {node: volts}} (zero, pos, neg): a decoder net at
    its rail, a trim path's nets at the end's values where its switch is on and code 0's where off, the code lines
    at the code, every other net (and a decoder net the code leaves floating) moved linearly in |code| from code 0
    to that sign's end."""
    level = code_logic(devs, code)
    end = ref["pos" if code >= 0 else "neg"]
    zero, f = ref["zero"], abs(code) / offset.MAX_CODE
    kind = {name: k for name, k, _, _, _ in devs}
    gate = {name: g for name, _, _, g, _ in devs}
    path = {}
    for sw, nets in trim_paths(devs, ports).items():
        on = code != 0 and level.get(gate[sw]) == (1 if kind[sw] == "n" else 0)
        path.update({f"{inst}.{n}": on for n in nets})
    lines = dict(zip(LINES, offset.code_lines(code)))
    items = []
    for node, z in zero.items():
        net = node[len(inst) + 1:] if node.startswith(inst + ".") else None
        if net is not None and net in level:
            v = level[net] * vdd
        elif node in path:
            v = end[node] if path[node] else z
        elif node in lines:
            v = lines[node] * vdd
        else:
            v = z + f * (end[node] - z)
        items.append(f"v({node})={v:.8g}")
    return ".nodeset " + " ".join(items)


def nodes_of(text):
    """{node: volts} of a `print all` listing, device-internal nodes (#) left out."""
    return {n: float(v) for n, v in NODE.findall(text) if "#" not in n and not n.startswith("i(")}


def cmp_trip(run, cells, lv, vdd):
    """Servo operating points of the nominal comparator, each from the nodeset of its code (code 0, +63, -63):
    at each of those codes and each level (vcal, where offset_cal runs; the full and the half crossing), the
    trip and the trip with +DVT on each device in turn (sensitivity; 0 without a run for the decoder's devices,
    logic_devices), and every device's drain current; then the trip at the full crossing and the switched
    devices' currents at every code (transfer, on fractions), each code's operating point from its own nodeset
    (code_nodeset)."""
    _, body = offset.subckt(cells, "cmp")
    devices = [name for _, name, _ in offset.devices(body)]
    ports, graph = cmp_graph(cells)
    if [d[0] for d in graph] != devices:
        raise RuntimeError("cmp: the device list and the netlist graph differ")
    logic = set(logic_devices(graph, ports))
    varied = [n for n in devices if n not in logic]
    ctl = ["op", "print all > nodes_zero.txt", "destroy all"]
    for end in ("pos", "neg"):
        ctl += code_alters(ENDS[end], vdd) + ["op", f"print all > nodes_{end}.txt", "destroy all"]
    run("cmp_trip_nominal", deck("comparator trip, nominal op", trip_body(lv["full"]), ctl))
    folder = run.folder / "cmp_trip_nominal"
    ns = {end: nodeset_of((folder / f"nodes_{end}.txt").read_text()) for end in ENDS}
    ref = {end: nodes_of((folder / f"nodes_{end}.txt").read_text()) for end in ENDS}
    v_cal = node_value((folder / "nodes_zero.txt").read_text(), "vcal")
    level = {"cal": v_cal, "full": lv["full"], "half": lv["half"]}

    trip_at, sens_at, ids = {L: {} for L in CMP_LEVELS}, {L: {} for L in CMP_LEVELS}, {}
    for end, code in ENDS.items():
        ctl = code_alters(code, vdd)
        tags = []
        for L in CMP_LEVELS:
            ctl += [f"alter vcm dc = {level[L]:.6g}"]
            ctl += trip_echo(f"{L}_nom", ids_echo(end, devices) if L == "full" else ())
            tags.append(f"{L}_nom")
            for name in varied:
                ctl += [f"alter @n.xc.{name.lower()}[delvtrand] = {DVT:g}"] + trip_echo(f"{L}_dev_{name}") + [
                    f"alter @n.xc.{name.lower()}[delvtrand] = 0"]
                tags.append(f"{L}_dev_{name}")
        log = run("cmp_trip" if end == "zero" else f"cmp_trip_{end}",
                  deck(f"comparator trip and sensitivity at code {code}", trip_body(lv["full"]) + [ns[end]], ctl))
        trips = parse_trips(log, vdd, tags)
        ids[end] = parse_ids(log, [end], devices)[end]
        for L in CMP_LEVELS:
            trip_at[L][end] = trips[f"{L}_nom"]
            sens_at[L][end] = [0.0 if n in logic else (trips[f"{L}_dev_{n}"] - trips[f"{L}_nom"]) / DVT
                               for n in devices]
    switched = switched_devices(ids, devices)
    if not switched:
        raise RuntimeError("no device of cmp carries current at +-63 and none at code 0: no trim DAC found")

    # transfer: a servo operating point at every code, each circuit (cN.cir) with its code's nodeset, one after
    # another in one ngspice run
    m = offset.MAX_CODE
    ctl, files = [], {}
    for code in range(-m, m + 1):
        name = f"c{code}.cir"
        files[name] = deck(f"comparator transfer at code {code}", trip_body(lv["full"]) + [
            code_nodeset(graph, ports, code, vdd, ref)], [], options=TRANSFER_OPTIONS).split(".control")[0].replace(
            ".include cells.spice", ".include cmp_cells.spice") + ".end\n"
        ctl += [f"source {name}"] + code_alters(code, vdd) + trip_echo(
            f"code{code}", ids_echo(f"code{code}", switched)) + ["remcirc"]
    # each circuit reads only cmp and bias_rx of the netlist (and its lines outside any subcircuit): reading the
    # whole netlist 127 times took 3.5 of the deck's 8.8 CPU s at tt
    files["cmp_cells.spice"] = netlist_part(cells, ("cmp", "bias_rx"))
    log = run("cmp_transfer", transfer_deck(ctl), extra=files)
    code_tags = [f"code{c}" for c in range(-m, m + 1)]
    codes = parse_trips(log, vdd, code_tags)
    on = on_fractions(parse_ids(log, code_tags, switched), ids, switched)
    trips_code = [codes[f"code{c}"] for c in range(-m, m + 1)]
    t0 = trips_code[m]
    return {"trip": trip_at["full"]["zero"], "trip_half": trip_at["half"]["zero"],
            "trip_cal": trip_at["cal"]["zero"], "v_cal": v_cal, "trip_code0_transfer_run": t0,
            "transfer": [x - t0 for x in trips_code], "devices": devices,
            "sensitivity": sens_at["full"]["zero"], "trip_at": trip_at, "sens_at": sens_at,
            "switched": switched, "on": [on[n] for n in switched]}


# Newton stops where the nodes move by under reltol x V + vntol between two steps: from a nodeset near the
# solution it stops a step or two early, with a trim path's stack nodes 0.5 mV out (2 % of its current in
# subthreshold); tighter tolerances take one or two steps more
TRANSFER_OPTIONS = "method=gear maxord=2 rshunt=1e9 reltol=1e-4 vntol=1e-7"


def netlist_part(text, names):
    """The netlist's lines outside any subcircuit and the named subcircuits, each verbatim (.subckt to .ends).
    Raises where a named subcircuit is missing or unclosed."""
    keep, found, current = [], set(), None
    for line in text.splitlines():
        w = line.split()
        head = w[0].lower() if w else ""
        if current is None and head == ".subckt":
            current = w[1].lower() if len(w) > 1 else ""
            if current in names:
                keep.append(line)
            continue
        if current is not None:
            if current in names:
                keep.append(line)
            if head == ".ends":
                found.add(current) if current in names else None
                current = None
            continue
        keep.append(line)
    missing = [n for n in names if n not in found]
    if missing or current is not None:
        raise RuntimeError(f"netlist: subcircuit {', '.join(missing) or current} missing or not closed")
    return "\n".join(keep) + "\n"


def transfer_deck(control):
    """The deck that runs the transfer's circuits (each loaded by `source`, solved, then removed)."""
    return "\n".join(["* blocks: comparator transfer, one circuit a code (written by bench/blocks.py)",
                      ".control", "set noaskquit", *control, "rusage all", f"echo \"{DONE}\"", "quit", ".endc",
                      ".end"]) + "\n"


# ---- comparator: delay against the input ramps ---------------------------------------------------------
def cmp_cases_list(lv, trip_full, trip_half):
    """The away cases (the deciding ones come from the walk, cmp_walk): kind, out, p0, p1, n0, n1, t_ramp,
    v_trip (the differential threshold)."""
    vh, vl = lv["vh"], lv["vl"]
    cases = []
    for tr in RAMPS:
        # the comparator that is not deciding: one wire falls to V_L, ending r past the trip
        for r in AWAY_R:
            cases.append(dict(kind="away", out="fall", p0=vh, p1=vl + trip_half - r, n0=vl, n1=vl, t_ramp=tr,
                              v_trip=trip_half, r=r))
            cases.append(dict(kind="away", out="rise", p0=vl, p1=vl, n0=vh, n1=vl - trip_half - r, t_ramp=tr,
                              v_trip=trip_half, r=r))
    return cases


def comparator(j, p, n):
    """One case's comparator on its own bias_rx and the wta's gates; p, n: its input sources' values."""
    return [f"vp{j} p{j} 0 {p}", f"vn{j} n{j} 0 {n}", f"Cwp{j} p{j} 0 {WIRE}", f"Cwn{j} n{j} 0 {WIRE}",
            f"i{j} vdd ib{j} {IIN_RX:g}", f"Cwi{j} ib{j} 0 {WIRE}",
            f"xb{j} vdd 0 ib{j} cb{j} db{j} vc{j} bias_rx",
            f"xc{j} vdd 0 p{j} n{j} 0 vc{j} 0 0 0 0 0 0 0 cb{j} o{j} cmp"] + load(j, f"o{j}")


def cin_inputs(lv):
    """Input capacitance: AC on one pin at the full crossing's common mode, the differential CIN_DIF either side
    (settled; at the trip itself the decision stage's gain makes it depend on where out sits)."""
    cm, d = lv["full"], CIN_DIF / 2
    return [("p", cm + d, cm - d), ("p", cm - d, cm + d), ("n", cm + d, cm - d), ("n", cm - d, cm + d)]


def start_states(cases):
    """The distinct (inp, inn) start levels of the cases; the state index of each case."""
    keys = [(round(c["p0"], 7), round(c["n0"], 7)) for c in cases]
    distinct = sorted(set(keys))
    return distinct, [distinct.index(k) for k in keys]


def cmp_start_body(distinct, lv):
    """One comparator in each start state, and the input capacitance's four."""
    lines = ["vdd vdd 0 {vdd}"]
    for i, (a, b) in enumerate(distinct):
        lines += comparator(f"s{i}", f"{a:.7g}", f"{b:.7g}")
    for k, (pin, a, b) in enumerate(cin_inputs(lv)):
        lines += comparator(f"a{k}", f"dc {a:.7g}" + (" ac 1" if pin == "p" else ""),
                            f"dc {b:.7g}" + (" ac 1" if pin == "n" else ""))
    return lines


CIN_SOURCES = ("vpa0", "vpa1", "vna2", "vna3")
# one operating point for both: keepopinfo keeps the AC analysis's (plot op1), whose nodes become the nodesets;
# KLU first (its gmin stepping took 5.5 against Sparse's 8.8 CPU s at ss_cold, the same C to 5 digits), Sparse
# where it fails (doc/notes/193)
CIN_OPTIONS = ("klu method=gear maxord=2 rshunt=1e9 keepopinfo", "method=gear maxord=2 rshunt=1e9 keepopinfo")


def run_ladder(run, name, make, ladder):
    """Runs make(options) under each options of the ladder in turn until one converges: (log, options). The
    CPU time of every attempt counts in run.cpu[name]."""
    failed = []
    for options in ladder:
        try:
            return run(name, make(options)), options
        except RuntimeError as err:
            failed.append(f"{options}: {err}")
    raise RuntimeError(f"{name}: no run converged under any of its options; " + " | ".join(failed))


def nodesets(nodes_text, index, names):
    """.nodeset lines: instance `name` takes the start-state instance s{index}'s node voltages."""
    vals = [(n, v) for n, v in NODE.findall(nodes_text) if "#" not in n]
    out = []
    for name, i in zip(names, index):
        pat = re.compile(rf"^(xc|xb)s{i}\.(.+)$|^(o|z|ib|cb|db|vc)s{i}$")
        items = []
        for n, v in vals:
            m = pat.match(n)
            if m:
                items.append(f"v({m.group(1)}{name}.{m.group(2)})={v}" if m.group(1) else f"v({m.group(3)}{name})={v}")
        if len(items) < 50:
            raise RuntimeError(f"start state s{i}: {len(items)} node voltages, the operating point is incomplete")
        out.append(".nodeset " + " ".join(items))
    return out


def cmp_cases_body(cases, lv, vdd):
    lines = ["vdd vdd 0 {vdd}"]
    for k, c in enumerate(cases):
        end = CASE_START + c["t_ramp"]
        lines += comparator(k, f"pwl(0 {c['p0']:.7g} {CASE_START:.6e} {c['p0']:.7g} {end:.6e} {c['p1']:.7g})",
                            f"pwl(0 {c['n0']:.7g} {CASE_START:.6e} {c['n0']:.7g} {end:.6e} {c['n1']:.7g})")
    # settled: how many outputs lie near their new rail (the run stops when all do; it reads, never loads)
    lines.append("Bsettled settled 0 V = " + " + ".join(
        f"(v(o{k}) > {(1 - CASE_SETTLED) * vdd:.6g})" if c["out"] == "rise" else f"(v(o{k}) < {CASE_SETTLED * vdd:.6g})"
        for k, c in enumerate(cases)))
    return lines


def cut_at_stop(t, w, log):
    """The waves up to the run's last time point (`cases_stop T` in the log); raises where it is missing or
    outside the waves."""
    m = re.findall(r"^cases_stop ([-+0-9.eE]+)\s*$", log, re.M)
    if len(m) != 1:
        raise RuntimeError("cmp_cases: the run's last time point was not printed")
    stop = float(m[0])
    if not t[0] < stop <= t[-1] + 1e-15:
        raise RuntimeError(f"cmp_cases: last time point {stop:.4g} s outside the waves")
    keep = t <= stop + 1e-16
    return t[keep], {k: v[keep] for k, v in w.items()}


def case_settled(t, w, cases, vdd):
    """True where every case's output ends within CASE_SETTLED x vdd of its new rail."""
    return all((w[f"o{k}"][-1] > (1 - CASE_SETTLED) * vdd) if c["out"] == "rise" else
               (w[f"o{k}"][-1] < CASE_SETTLED * vdd) for k, c in enumerate(cases))


CIN_TAGS = ("inp_high", "inp_low", "inn_high", "inn_low")     # pin, out level


def cmp_cases_control(n):
    vecs = [f"v(p{k}) v(n{k}) v(o{k})" for k in range(n)]
    # linearize fills the grid up to the tran line's stop: the run's own last time point is echoed to cut it there
    return ["save " + " ".join(vecs) + " v(settled)", f"stop when v(settled) > {n - 0.5}",
            f"tran 0.25p {CASE_STOP*1e12:.1f}p 0 {CASE_TMAX*1e12:g}p", "let tlast = time[length(time) - 1]",
            "echo \"cases_stop $&tlast\"", *WRITE, "linearize",
            "wrdata cases.txt " + " ".join(vecs)]


CIN = re.compile(r"^cin (\S+) ([-+0-9.eE]+)\s*$", re.M)


def parse_cin(log):
    found = {m.group(1): float(m.group(2)) for m in CIN.finditer(log)}
    missing = [t for t in CIN_TAGS if t not in found]
    if missing:
        raise RuntimeError(f"input capacitance missing: {missing}")
    if any(not (0 < found[t] < 1e-12) for t in CIN_TAGS):
        raise RuntimeError(f"input capacitance out of range: {found}")
    return found


def case_delay(t, out, half, case, start, stop):
    """Delay of one case: out's last crossing of half (in the case's direction) after the start, minus the time
    the linear differential crosses v_trip. None when out does not end on the new side (allowed for "away"
    only: the caller decides). Raises when out did not start on the old side."""
    rising = case["out"] == "rise"
    i0 = np.searchsorted(t, start)
    if (out[i0] > half) == rising:
        raise RuntimeError(f"case {case['kind']} {case['out']}: out starts on the wrong side ({out[i0]:.3f} V)")
    if (out[-1] > half) != rising:
        return None
    d0, d1 = case["p0"] - case["n0"], case["p1"] - case["n1"]
    if not min(d0, d1) < case["v_trip"] < max(d0, d1):
        raise ValueError(f"the differential {d0:.4f} -> {d1:.4f} V does not cross {case['v_trip']:.4f} V")
    tx = start + case["t_ramp"] * (case["v_trip"] - d0) / (d1 - d0)
    m = t >= start
    tc = wm.crossings(t[m], out[m], half, "rise" if rising else "fall")
    if tc.size == 0:
        return None
    if tc[-1] > stop:
        raise ValueError("crossing after the stop")
    return float(tc[-1] - tx)


def cmp_cases(run, lv, vdd, trip_full, trip_half):
    cases = cmp_cases_list(lv, trip_full, trip_half)
    # each case starts from the operating point of one comparator in its start state (doc/notes/100)
    distinct, index = start_states(cases)
    cin_lines = [f"let c = -imag({src}#branch)/(2*pi*{CIN_FREQ:g})\necho \"cin {tag} $&c\""
                 for src, tag in zip(CIN_SOURCES, CIN_TAGS)]
    log, _ = run_ladder(run, "cmp_start", lambda options: deck(
        "comparator start states, input capacitance", cmp_start_body(distinct, lv),
        [f"ac lin 1 {CIN_FREQ:g} {CIN_FREQ:g}", *cin_lines, "setplot op1", "print all > nodes.txt"],
        options=options), CIN_OPTIONS)
    cin = parse_cin(log)
    nodes = (run.folder / "cmp_start" / "nodes.txt").read_text()
    # one run per overdrive, each ending where its own outputs have settled: the 8 and 4 mV cases decide
    # 50-70 ps before the 2 mV ones (doc/notes/192)
    delays = {}
    for r in sorted({c["r"] for c in cases}, reverse=True):
        group = [k for k, c in enumerate(cases) if c["r"] == r]
        sub = [cases[k] for k in group]
        name = f"cmp_cases_{r * 1e3:g}mV"
        ns = nodesets(nodes, [index[k] for k in group], [str(j) for j in range(len(sub))])
        log = run(name, deck(f"comparator delay against input ramps, {r * 1e3:g} mV overdrive",
                             cmp_cases_body(sub, lv, vdd) + ns, cmp_cases_control(len(sub))))
        names = [x for j in range(len(sub)) for x in (f"p{j}", f"n{j}", f"o{j}")]
        t, w = cut_at_stop(*read_waves(run.folder / name / "cases.txt", names), log)
        # the run ends where every output has settled on its new rail, or at the cap
        if not case_settled(t, w, sub, vdd):
            ran_to(t, CASE_STOP, name)
        for j, k in enumerate(group):
            delays[k] = case_delay(t, w[f"o{j}"], vdd / 2, sub[j], CASE_START, t[-1])
    out = []
    for k, c in enumerate(cases):
        d = delays[k]
        if d is None and c["kind"] != "away":
            raise RuntimeError(f"cmp case {k} ({c['kind']} {c['out']} {c['t_ramp']*1e12:g} ps) did not decide")
        c = dict(c)
        c["slope"] = ((c["p1"] - c["n1"]) - (c["p0"] - c["n0"])) / c["t_ramp"]
        c["delay"] = d
        out.append(c)
    return out, cin


# ---- comparator: delay in the receiver, on the model's own pad waves --------------------------------------
# Three comparators on one bias_rx, the wta, tdd and sdly as rx.sp wires them; ra, rb, rc ideal sources that
# carry toril.model's pad waves (on the drv and term measured before) over a de Bruijn walk: each deciding
# comparator edge is a case (kind, out, slope at its trip crossing, delay), as the model's decisions use it.
WALK_ORDER = 5                # 32 bits: every 5-bit history, every transition kind
WALK_WARM = 4                 # bits of the walk's own end before it
WALK_T0 = 120e-12             # first symbol; the inputs hold the start state before
WALK_STEP = 1e-12             # input wave grid
WALK_TOL = 0.2e-3             # input corners kept where a straight line misses the wave by more
# the lane deck's options and step (bench/lane.py): the decision times the model is held against ran so
WALK_OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3 rshunt=1e9"
WALK_TMAX = 2.25e-12
# the walk's operating point under the default tolerances, each set of options in turn until one converges
# (at ss_cold Sparse failed where KLU converged, and KLU where Sparse did, as bias_rx changed: doc/notes/163);
# KLU first: its gmin stepping took 3.9 against Sparse's 13.6 CPU s at tt, 7.6 against 9.3 s at ss_cold
# (doc/notes/193)
WALK_OP_OPTIONS = ("klu method=gear maxord=2 rshunt=1e9", "method=gear maxord=2 rshunt=1e9",
                   "method=gear maxord=2 rshunt=1e8")


def corners_of(t, v, tol):
    """Indices of a PWL through (t, v) within tol of every sample (greedy, doubling then bisecting)."""
    keep, i, n = [0], 0, len(t)
    while i < n - 1:
        def fits(j):
            seg = v[i:j + 1]
            line = v[i] + (v[j] - v[i]) * (t[i:j + 1] - t[i]) / (t[j] - t[i])
            return np.max(np.abs(seg - line)) <= tol
        step = 1
        while i + 2 * step < n and fits(i + 2 * step):
            step *= 2
        lo, hi = i + step, min(i + 2 * step, n - 1)     # lo fits; find the last fitting index up to hi
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if fits(mid):
                lo = mid
            else:
                hi = mid
        if hi == n - 1 and fits(hi):
            lo = hi
        keep.append(lo)
        i = lo
    return np.array(keep)


def walk_stimulus(blocks, order=WALK_ORDER, warm=WALK_WARM, t0=WALK_T0):
    """The walk's states, symbol times, time grid and the model's ra, rb, rc on it."""
    seq = model.de_bruijn(order)
    bits = seq[-warm:] + seq
    states = model.walk(bits, 0)
    times = model.symbol_times(len(states), blocks["tx"]["duty_error"], t0=t0)
    stop = on_grid(times[-1] + 2 * UI)
    t = np.arange(0.0, stop + WALK_STEP / 2, WALK_STEP)
    ra, rb, rc = model.waves(blocks, states, times, t, initial=0)
    return np.asarray(states), times, t, (ra, rb, rc), stop


def walk_body(t, waves, tol=WALK_TOL):
    lines = ["vdd vdd 0 {vdd}", f"iin vdd iin {IIN_RX:g}", "Cwi iin 0 " + WIRE,
             "xbias vdd 0 iin cbias dbias vcal bias_rx", "vhold hold 0 0", "Cwhold hold 0 " + WIRE,
             *[f"v{n} {n} 0 0" for n in LINES]]
    for name, v in zip(("ra", "rb", "rc"), waves):
        k = corners_of(t, v, tol)
        # a B source's pwl sets no breakpoints (a PWL source's corners cut the step to a tenth of their spacing)
        lines.append(f"B{name} {name} 0 V = pwl(time, " + ", ".join(f"{t[i]:.5e}, {v[i]:.6f}" for i in k) + ")")
    code = " ".join(LINES)
    lines += [f"xcab vdd 0 ra rb 0 vcal {code} cbias cab cmp", f"xcbc vdd 0 rb rc 0 vcal {code} cbias cbc cmp",
              f"xcca vdd 0 rc ra 0 vcal {code} cbias cca cmp",
              "xwta vdd 0 cab cbc cca hold wa wb wc wta",
              "xtdd vdd 0 wa wb wc dbias cw ccw rck rdat tdd",
              "xsdly vdd 0 rck dbias rckd sdly",
              # rckd's and rdat's pins: the first divider's and des's clock and data inverters
              "Nlrp lr rckd vdd vdd pmos_lvt nfin=10", "Nlrn lr rckd 0 0 nmos_lvt nfin=10", "Cwlr lr 0 " + WIRE,
              "Nldp ld rdat vdd vdd pmos_lvt nfin=4", "Nldn ld rdat 0 0 nmos_lvt nfin=4", "Cwld ld 0 " + WIRE]
    return lines


WALK_VECS = ["ra", "rb", "rc", "cab", "cbc", "cca"]


def walk_cases(t, w, states, times, half, trips, lat):
    """Cases from the walk's waves: per transition, its full and (where it switches) half comparator:
    dict(kind, out, slope, delay, v_trip, k, source='walk'). The input crossing: the last crossing of the
    comparator's trip in its output's direction within the model's decision window; the output: its first
    crossing of half after that. Raises where a full comparator does not switch or an output does not follow."""
    v = np.stack([w["ra"], w["rb"], w["rc"]])
    diff = v - v[[1, 2, 0]]
    outs = [w["cab"], w["cbc"], w["cca"]]
    cases = []
    for k in range(1, len(states)):
        p, q = int(states[k - 1]), int(states[k])
        w0, w1 = times[k] + lat - UI / 2, times[k] + lat + UI / 2
        for kind, (j, sense) in zip(("full", "half"), model.roles(p, q)[:2]):
            trip = trips[kind]
            tc, dirn, slope = model._crossings(t, diff[j], trip, w0, w1)
            idx = np.nonzero(dirn == sense)[0]
            if idx.size == 0:
                if kind == "full":
                    raise RuntimeError(f"walk transition {k}: the full comparator's input does not cross its trip")
                continue
            i = idx[-1]
            oc = wm.crossings(t, outs[j], half, "rise" if sense > 0 else "fall")
            oc = oc[(oc > tc[i] - 5e-12) & (oc < tc[i] + UI)]
            if oc.size == 0:
                # a half comparator whose input sat within a fraction of a mV of its trip may never have left
                # its new level: no edge to time, as in the model's decision
                already = (np.interp(tc[i], t, outs[j]) > half) == (sense > 0)
                if kind == "half" and already:
                    continue
                raise RuntimeError(f"walk transition {k}: {COMPARATORS[j]} does not follow its input")
            cases.append(dict(kind=kind, out="rise" if sense > 0 else "fall", slope=float(slope[i]),
                              delay=float(oc[0] - tc[i]), v_trip=float(trip), k=k, source="walk"))
    return cases


# tdd's one-shot loop (rck -> m -> rst -> rck) has a second point near mid-rail besides its rest state; an
# operating point alone (op) is solved with rckk held at vdd, so that it is the rest state (no gmin or source
# stepping found a point at ss_hot without it, bench/rx_timing.py's nominal copy landed mid-rail at ff)
REST = "Vrest_rckk xtdd.rckk 0 {vdd}"


def cmp_walk(run, blocks, vdd, trips):
    states, times, t, waves, stop = walk_stimulus(blocks)
    body = walk_body(t, waves)
    # operating point under the default tolerances first: under the lane's loose ones, gmin and source stepping
    # fail at ss_cold (doc/notes/163); the walk starts from it with every node held by .ic, as the lane does
    failed = []
    for options in WALK_OP_OPTIONS:
        try:
            op = run("cmp_walk_op", deck("operating point of the comparators in the receiver", body + [REST],
                                         ["op", "print all"], options=options))
            break
        except RuntimeError as err:
            failed.append(f"{options}: {err}")
    else:
        raise RuntimeError("cmp_walk_op: no operating point under any of its options; " + " | ".join(failed))
    ctl = ["save " + " ".join(f"v({v})" for v in WALK_VECS), f"tran 0.25p {stop*1e12:.2f}p 0 {WALK_TMAX*1e12:g}p",
           *WRITE, "linearize", "wrdata walk.txt " + " ".join(f"v({v})" for v in WALK_VECS)]
    run("cmp_walk", deck("comparators in the receiver on the model's pad waves", body + [initial_of(op)], ctl,
                         options=WALK_OPTIONS))
    tw, w = read_waves(run.folder / "cmp_walk" / "walk.txt", WALK_VECS)
    ran_to(tw, stop, "cmp_walk")
    lat = model.latency(blocks)
    return walk_cases(tw, w, states, times, vdd / 2, trips, lat)


# ---- driver: Norton currents and output capacitance (drv_ac), pulse shapes through the real TX (drv) ------
IIN_TX = 25e-6
# C of the pads' admittance at the symbol rate's fundamental: the low wire's is not a capacitance below a few
# GHz (the CM loop's sinks answer the pad's voltage, late: negative below ~0.3-2 GHz), hence the table y_out
COUT_FREQ = 6.4e9
YOUT_FROM, YOUT_TO, YOUT_POINTS = 1e8, 2e10, 4


def drv_ac_body():
    """State A. xd1 drives the channel and term (the pads' operating levels and currents); xd2 and xd3 have their
    pads held at xd1's pad levels (VCVS from pa, pb, pc: one operating point for all three), AC on the high pad
    (xd2) or a low pad (xd3)."""
    lines = ["vdd vdd 0 {vdd}", "vsa sa 0 {vdd}", "vsb sb 0 0", "vsc sc 0 0",
             "Cwsa sa 0 " + WIRE, "Cwsb sb 0 " + WIRE, "Cwsc sc 0 " + WIRE]
    for k, pads in ((1, "ta tb tc"), (2, "ha hb hc"), (3, "la lb lc")):
        lines += [f"i{k} vdd iin{k} {IIN_TX:g}", f"Cwi{k} iin{k} 0 {WIRE}",
                  f"xb{k} vdd 0 iin{k} nb{k} pb{k} bias_tx", f"xd{k} vdd 0 sa sb sc nb{k} pb{k} {pads} drv"]
    lines += ["vma ta pa 0", "vmb tb pb 0", "vmc tc pc 0", "xch pa pb pc ra rb rc chan",
              "xterm vdd 0 ra rb rc rs term",
              "Eha eha 0 pa 0 1", "vha ha eha dc 0 ac 1", "Ehb hb 0 pb 0 1", "Ehc hc 0 pc 0 1",
              "Ela la 0 pa 0 1", "Elb elb 0 pb 0 1", "vlb lb elb dc 0 ac 1", "Elc lc 0 pc 0 1"]
    return lines


# one operating point: keepopinfo keeps the AC analysis's (plot op1), where the pad levels and currents are read
DRV_AC_OPTIONS = "method=gear maxord=2 rshunt=1e9 keepopinfo"


def drv_ac(run):
    ctl = [f"ac dec {YOUT_POINTS} {YOUT_FROM:g} {YOUT_TO:g}", "let f = real(frequency)",
           # admittance into the pad (the source's current is counted from + through it)
           "let gh = -real(i(vha))", "let ch = -imag(i(vha))/(2*pi*f)",
           "let gl = -real(i(vlb))", "let cl = -imag(i(vlb))/(2*pi*f)", *WRITE, "wrdata yout.txt gh ch gl cl",
           "setplot op1", "let va = v(pa)", "let vb = v(pb)", "let vc = v(pc)", "let ia = i(vma)",
           "let ib = i(vmb)", "let ic = i(vmc)", "echo \"pads $&va $&vb $&vc $&ia $&ib $&ic\""]
    log = run("drv_ac", deck("driver Norton currents and output admittance", drv_ac_body(), ctl,
                             options=DRV_AC_OPTIONS).replace(
        ".include cells.spice", f".include cells.spice\n.include {ROOT}/model/channel.sp"))
    m = re.search(r"^pads ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$",
                  log, re.M)
    if not m:
        raise RuntimeError("drv_ac: the pad levels were not printed")
    va, vb, vc, ia, ib, ic = (float(x) for x in m.groups())
    f, y = read_waves(run.folder / "drv_ac" / "yout.txt", ["gh", "ch", "gl", "cl"])
    return drv_ac_figures(va, vb, vc, ia, ib, ic, f, y)


def drv_ac_figures(va, vb, vc, ia, ib, ic, f, y):
    """Norton currents and pad levels of state A; output admittance of the high and a low wire (G, C = Im/w)
    over frequency, and C at COUT_FREQ (log-interpolated)."""
    if f.size < 2 * YOUT_POINTS or not np.all(np.diff(f) > 0) or not f[0] < COUT_FREQ < f[-1]:
        raise RuntimeError(f"drv_ac: {f.size} frequencies in the admittance table")
    ch = float(np.interp(np.log(COUT_FREQ), np.log(f), y["ch"]))
    cl = float(np.interp(np.log(COUT_FREQ), np.log(f), y["cl"]))
    if not (1e-3 < ia < 4e-3 and -2e-3 < ib < 0 and -2e-3 < ic < 0 and 0 < ch < 1e-12 and 0 < cl < 1e-12):
        raise RuntimeError(f"drv_ac: figures out of range: {ia, ib, ic} A, {ch, cl} F")
    return {"i_high": ia, "i_low": (ib + ic) / 2, "i_low_b": ib, "i_low_c": ic, "v_pad_high": va,
            "v_pad_low": (vb + vc) / 2, "c_out": (ch + cl) / 2, "c_out_high": ch, "c_out_low": cl,
            "y_out": {"f": list(f), "g_high": list(y["gh"]), "c_high": list(y["ch"]), "g_low": list(y["gl"]),
                      "c_low": list(y["cl"])}}


# bench clocks and data as the lane bench makes them (toril/txbench.py)
TX_WORDS = 5                  # 40 bits of PRBS7
# the lane deck's options and step (bench/lane.py, doc/notes/076): against default tolerances and 1 ps, the
# delay moved by 0.4 ps, the duty error by 0.15 ps, at half the cost (doc/notes/102)
DRV_OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3 rshunt=1e9"
DRV_TMAX = 2.25e-12
SHAPE_PRE = 20e-12            # the shapes' time axis: from this before the enc output's crossing
SHAPE_STEP = 0.5e-12
SHAPE_POST = 20e-12           # past a UI: the same wire moves again a UI and a delay (>= 35 ps) later
# the lane's bench clocks start at txbench.T0 = 200 ps and nothing moves before them: here the clocks, the data and
# tx_rst's release all come this much earlier (the same waves, 180 ps of held operating point fewer)
DRV_LEAD_CUT = 180e-12
DRV_T0 = txbench.T0 - DRV_LEAD_CUT
DRV_RST_END = txbench.TX_RST_END - DRV_LEAD_CUT


def drv_tx_body(bits, vpad):
    d = " ".join(f"d{i}" for i in range(8))
    lines = ["vdd vdd 0 {vdd}"]
    lines += txbench.clock_sources("vdd", wire=True, t0=DRV_T0)
    lines += txbench.data_sources(bits, "vdd", t0=DRV_T0)
    lines += [f"vrst rst 0 pwl(0 {{vdd}} {DRV_RST_END*1e12:.1f}p {{vdd}} {DRV_RST_END*1e12+10:.1f}p 0)",
              "Cwrst rst 0 " + WIRE, f"iin vdd iin {IIN_TX:g}", "Cwi iin 0 " + WIRE,
              f"xtx vdd 0 {d} ck1g6i ck3g2i ck6g4i rst iin pa pb pc tx"]
    # pads held at the common level of the loaded network (the TX loop's own operating point)
    lines += [f"vpa pa 0 {vpad:.6g}", f"vpb pb 0 {vpad:.6g}", f"vpc pc 0 {vpad:.6g}"]
    return lines


TX_VECS = ["xtx.sa", "xtx.sb", "xtx.sc", "xtx.ck6g4"]
TX_CURRENTS = ["vpa", "vpb", "vpc"]


def tx_events(t, s, half):
    """Encoder output crossings: [(time, wire, +1 rise / -1 fall)] in time order."""
    ev = []
    for j, v in enumerate(s):
        ev += [(x, j, 1) for x in wm.crossings(t, v, half, "rise")]
        ev += [(x, j, -1) for x in wm.crossings(t, v, half, "fall")]
    return sorted(ev)


def symbols(events, ui):
    """Pair each rising crossing with the falling one of the same symbol (within ui/2): [(t_rise, wire_rise,
    t_fall, wire_fall)]. Raises on an unpaired crossing or a wire that rises and falls in one symbol."""
    rises = [e for e in events if e[2] > 0]
    falls = [e for e in events if e[2] < 0]
    if len(rises) != len(falls):
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling encoder outputs")
    out = []
    for r, f in zip(rises, falls):
        if abs(r[0] - f[0]) > ui / 2 or r[1] == f[1]:
            raise ValueError(f"encoder crossings at {r[0]*1e12:.1f} and {f[0]*1e12:.1f} ps are not one symbol")
        out.append((r[0], r[1], f[0], f[1]))
    return out


def shapes(t, cur, syms, levels, grid, ui):
    """Mean normalised pad current after each rising (0 -> 1) and falling (1 -> 0) encoder output, on grid (s,
    from the crossing); the 50 % delays; the 50 % crossing times of the rising and the falling wire a symbol."""
    rise, fall, d_r, d_f, t50 = [], [], [], [], []
    for tr, wr, tf, wf in syms:
        lo, hi = levels[wr]
        nr = (np.interp(tr + grid, t, cur[wr]) - lo) / (hi - lo)
        lo, hi = levels[wf]
        nf = (np.interp(tf + grid, t, cur[wf]) - lo) / (hi - lo)
        after = grid >= 0
        xr = wm.crossings(grid[after], nr[after], 0.5, "rise")
        xf = wm.crossings(grid[after], nf[after], 0.5, "fall")
        if len(xr) < 1 or len(xf) < 1:
            raise ValueError(f"the pad currents of the symbol at {tr*1e12:.1f} ps do not cross 50 %")
        rise.append(nr)
        fall.append(nf)
        d_r.append(xr[0])
        d_f.append(xf[0])
        t50.append(((tr + xr[0]) + (tf + xf[0])) / 2)
    # before the encoder's crossing the driver has not moved: what the waveform shows there is the end of the
    # wire's previous move (a UI earlier; 0.26 of the swing 20 ps before at ss_hot), which the model adds as that
    # move's own step, so the steps start settled
    rise, fall = np.mean(rise, axis=0), np.mean(fall, axis=0)
    rise[grid < 0], fall[grid < 0] = 0.0, 1.0
    return rise, fall, np.array(d_r), np.array(d_f), np.array(t50)


def duty_and_jitter(times, even, ui):
    """Symbol times of consecutive symbols; even[k]: symbol k leaves on the clock's rising edge. Returns the
    mean interval from an even symbol minus that from an odd one, and the peak-peak of the times about the
    UI grid after each class's own mean phase is removed."""
    times, even = np.asarray(times, dtype=float), np.asarray(even, dtype=bool)
    if times.size < 4 or not np.all(np.diff(times) > 0):
        raise ValueError("need at least four increasing symbol times")
    if np.any(even[1:] == even[:-1]):
        raise ValueError("symbols must alternate between the two clock edges")
    iv = np.diff(times)
    duty = float(np.mean(iv[even[:-1]]) - np.mean(iv[~even[:-1]]))
    ph = times - ui * np.arange(times.size)
    res = ph.copy()
    res[even] -= np.mean(ph[even])
    res[~even] -= np.mean(ph[~even])
    return duty, float(np.max(res) - np.min(res))


def drv_tx(run, vdd, vpad):
    bits = prbs.prbs7(8 * TX_WORDS)
    stop = on_grid(DRV_T0 + txbench.PH1 + (TX_WORDS + 1.5) * txbench.T1G6)
    vecs = [f"v({v})" for v in TX_VECS] + [f"i({c})" for c in TX_CURRENTS]
    ctl = ["save " + " ".join(vecs), f"tran 0.25p {stop*1e12:.2f}p 0 {DRV_TMAX*1e12:g}p", *WRITE, "linearize",
           "wrdata tx.txt " + " ".join(vecs)]
    text = deck("driver pulse shapes through the transmitter", drv_tx_body(bits, vpad), ctl,
                options=DRV_OPTIONS).replace(
        ".include cells.spice", f".include cells.spice\n.include {ROOT}/spice/tx.sp")
    run("drv", text)
    t, w = read_waves(run.folder / "drv" / "tx.txt", TX_VECS + TX_CURRENTS)
    ran_to(t, stop, "drv")
    return tx_figures(t, w, vdd, vpad)


def two_levels(i):
    """A wire's steady low and high current: the medians of its samples below and above the middle of its range
    (the wire dwells at one of the two between its edges)."""
    i = np.asarray(i, dtype=float)
    mid = (np.max(i) + np.min(i)) / 2
    lo, hi = i[i < mid], i[i > mid]
    if lo.size < i.size / 10 or hi.size < i.size / 10:
        raise ValueError("the wire's current does not dwell at two levels")
    return float(np.median(lo)), float(np.median(hi))


def tx_figures(t, w, vdd, vpad):
    """Shapes, delays, duty error and symbol jitter of the transmitter run."""
    half = vdd / 2
    m = t > DRV_RST_END + 0.1e-9
    ev = tx_events(t[m], [w["xtx.sa"][m], w["xtx.sb"][m], w["xtx.sc"][m]], half)
    syms = symbols(ev, UI)
    if len(syms) < 30:
        raise RuntimeError(f"drv: only {len(syms)} symbols")
    cur = [w[c] for c in TX_CURRENTS]
    levels = [two_levels(c[m]) for c in cur]
    # the shapes' window: a UI after the encoder's crossing (the same wire moves again one UI and a delay later)
    grid = np.arange(-SHAPE_PRE, UI + SHAPE_POST, SHAPE_STEP)
    rise, fall, d_r, d_f, t50 = shapes(t, cur, syms[1:-1], levels, grid, UI)
    ck = wm.crossings(t, w["xtx.ck6g4"], half, "both")
    ck_up = set(wm.crossings(t, w["xtx.ck6g4"], half, "rise"))
    even = []
    for tr, wr, tf, wf in syms[1:-1]:
        ts = (tr + tf) / 2
        before = ck[ck < ts]
        if not len(before) or ts - before[-1] > UI:
            raise RuntimeError(f"drv: no ck6g4 edge within a UI before the symbol at {ts*1e12:.1f} ps")
        even.append(before[-1] in ck_up)
    duty, pp = duty_and_jitter(t50, even, UI)
    enc_t = np.array([(tr + tf) / 2 for tr, wr, tf, wf in syms[1:-1]])
    duty_enc, pp_enc = duty_and_jitter(enc_t, even, UI)
    return {"t": list(grid), "rise": list(rise), "fall": list(fall),
            "delay": float(np.mean(np.concatenate([d_r, d_f]))), "delay_rise": float(np.mean(d_r)),
            "delay_fall": float(np.mean(d_f)), "delay_spread": float(np.ptp(np.concatenate([d_r, d_f]))),
            "levels_held": levels, "v_pad_held": vpad, "symbols": len(t50)}, {
        "duty_error": duty, "symbol_jitter_pp": pp, "duty_error_enc": duty_enc, "symbol_jitter_pp_enc": pp_enc,
        "symbols": len(t50)}


# ---- receiver back end: wta + tdd + sdly + div x3 + des on comparator-like edges ------------------------
RX_T0 = 100e-12               # first transition (150 ps gave the same figures to 0.002 ps, 3 % more time points)
RX_EDGE = 10e-12              # comparator output ramps (cmp's output inverter into the wta's gates)
RX_SKEW = 5e-12               # the two deciding comparators apart, either one late
RX_TMAX = 1e-12               # 0.5 ps: within 0.15 ps, 1.7 times the cost
RX_RST_END = 50e-12           # rx_rst released > 100 ps before the first rckd edge (doc/notes/055: 30 ps needed)
RX_OPTIONS = "klu method=gear maxord=2 rshunt=1e10"   # KLU: the same figures as Sparse (to 1e-17 s)
# 14 transitions (cw = +1), the later comparator alternating: each of the six kinds with either comparator
# late, rdat changing six times (the shortest walk with all twelve)
RX_MOVES = (1, 1, 1, -1, -1, -1, -1, 1, -1, -1, 1, -1, -1, 1)
COMPARATORS = ("cab", "cbc", "cca")     # X above next(X), X = A, B, C


def rx_stimulus(moves, t0, ui, edge, skew):
    """Comparator outputs (0/1 PWL corners) for a walk of states from A, and each transition's time of the
    later deciding comparator at half swing. In state W: c(W above next) = 1, c(prev above W) = 0, the third
    (the two low wires) keeps its level."""
    level = {"cab": 1, "cbc": 0, "cca": 0}
    points = {c: [(0.0, level[c])] for c in COMPARATORS}
    state, decide, states = 0, [], []
    for k, mv in enumerate(moves):
        new = (state + mv) % 3
        want = {COMPARATORS[new]: 1, COMPARATORS[(new - 1) % 3]: 0}
        changes = [c for c, v in want.items() if level[c] != v]
        if not changes:
            raise ValueError(f"transition {k} changes no comparator")
        changes.sort(key=lambda c: c == COMPARATORS[new])        # the falling one first
        if k % 2:
            changes.reverse()
        tk = t0 + k * ui
        for j, c in enumerate(changes):
            ts = tk + j * skew
            points[c] += [(ts, level[c]), (ts + edge, want[c])]
            level[c] = want[c]
        decide.append(tk + (len(changes) - 1) * skew + edge / 2)
        states.append(new)
        state = new
    return points, np.array(decide), states


def rx_back_body(points):
    lines = ["vdd vdd 0 {vdd}", f"iin vdd iin {IIN_RX:g}", "Cwi iin 0 " + WIRE,
             "xbias vdd 0 iin cbias dbias vcal bias_rx", "vhold hold 0 0", "Cwhold hold 0 " + WIRE,
             f"vrst rst 0 pwl(0 {{vdd}} {RX_RST_END*1e12:.3f}p {{vdd}} {RX_RST_END*1e12+5:.3f}p 0)",
             "Cwrst rst 0 " + WIRE]
    for c, pts in points.items():
        lines.append(f"v{c} {c} 0 pwl(" + " ".join(f"{t*1e12:.4f}p {{{v}*vdd}}" for t, v in pts) + ")")
        lines.append(f"Cw{c} {c} 0 {WIRE}")
    lines += ["xwta  vdd 0 cab cbc cca hold wa wb wc wta",
              "xtdd  vdd 0 wa wb wc dbias cw ccw rck rdat tdd",
              "xsdly vdd 0 rck dbias rckd sdly",
              "xdiv1 vdd 0 rckd rst ck6g4r ck6g4rb div",
              "xdiv2 vdd 0 ck6g4r rst ck3g2r ck3g2rb div",
              "xdiv3 vdd 0 ck3g2r rst ck1g6r ck1g6rb div",
              "xdes  vdd 0 rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6 des"]
    # the word's loads: the RTL's flops
    lines += [f"Cq{i} q{i} 0 {{1f*cfac}}" for i in range(8)] + ["Crk rck1g6 0 {2f*cfac}"]
    return lines


RX_VECS = ["cab", "cbc", "cca", "wa", "wb", "wc", "rck", "cw", "ccw", "rdat", "rckd", "ck6g4r"]
# tdd's hold chain (its nets fX, the hold copies wwX, the buffered winners wXi and their inverses wXn, the gate of
# fX's pull-up), read by hold_needs
HOLD_VECS = [f"{n}{x}" for n in ("f", "ww") for x in "abc"] + [f"w{x}{s}" for s in ("i", "n") for x in "abc"]
HOLD_LEVEL = 0.9              # a hold node charged: at this share of vdd (its hold then as after a long win)


def rx_back_figures(t, w, half, decide, states, moves, ui):
    """Per transition k (the later deciding comparator at half swing at decide[k]): the new winner's rise,
    rck's pulse, rdat's change, the next ck6g4r edge. Raises on a missing or extra pulse, two winners, a
    wrong rdat."""
    winners = ["wa", "wb", "wc"]
    up = {n: wm.crossings(t, w[n], half, "rise") for n in winners + ["rck"]}
    rck_fall = wm.crossings(t, w["rck"], half, "fall")
    rdat_x = wm.crossings(t, w["rdat"], half, "both")
    ck = wm.crossings(t, w["ck6g4r"], half, "both")
    wta, rck_d, width, settle, sample = [], [], [], [], []
    rdat = None
    for k, td in enumerate(decide):
        win = up[winners[states[k]]]
        win = win[(win > td - ui / 4) & (win < td + ui / 2)]
        r = up["rck"][(up["rck"] > td) & (up["rck"] < td + ui)]
        if len(win) != 1 or len(r) != 1:
            raise RuntimeError(f"rx_back transition {k}: {len(win)} winner rises, {len(r)} rck pulses")
        f = rck_fall[rck_fall > r[0]]
        if not len(f) or f[0] > r[0] + ui:
            raise RuntimeError(f"rx_back transition {k}: rck does not fall within a UI")
        wta.append(win[0] - td)
        rck_d.append(r[0] - td)
        width.append(f[0] - r[0])
        new = 1 if moves[k] > 0 else 0
        level = wm.sample(t, w["rdat"], [min(r[0] + ui * 0.9, t[-1])])[0] > half
        if level != bool(new):
            raise RuntimeError(f"rx_back transition {k}: rdat {int(level)} after a {'cw' if new else 'ccw'} pulse")
        if rdat is not None and new != rdat:
            x = rdat_x[(rdat_x > r[0] - ui / 4) & (rdat_x < r[0] + ui)]
            if len(x) != 1:
                raise RuntimeError(f"rx_back transition {k}: rdat crosses {len(x)} times")
            settle.append(x[0] - r[0])
        rdat = new
        e = ck[ck > r[0]]
        if not len(e) or e[0] > r[0] + ui:
            raise RuntimeError(f"rx_back transition {k}: no ck6g4r edge within a UI of rck")
        sample.append(e[0] - r[0])
    two = ((w["wa"] > half).astype(int) + (w["wb"] > half) + (w["wc"] > half)) > 1
    if np.any(two[t > decide[0] - ui / 2]):
        raise RuntimeError("rx_back: two winners at once")
    if not settle:
        raise RuntimeError("rx_back: rdat never changed")
    # the sampling edge after rdat of the same transition, as the lane bench takes it (bench/lane.py _sampling)
    m = t > decide[0] - ui / 4
    after = wm.settle_delay(t[m], w["ck6g4r"][m], half, w["rdat"][m], half, max_lookback=ui, ref_direction="both",
                            sig_direction="both")
    return {"sample_after_rdat_min": after["min"], "sample_after_rdat_max": after["max"],
            "wta_set": max(wta), "wta_set_min": min(wta),
            "rck_delay": float(np.mean(rck_d)), "rck_delay_min": min(rck_d), "rck_delay_max": max(rck_d),
            "rck_width": float(np.mean(width)), "rck_width_min": min(width), "rck_width_max": max(width),
            "rdat_settle": max(settle), "rdat_settle_min": min(settle),
            "sample_after_rck_min": min(sample), "sample_after_rck_max": max(sample)}


def hold_needs(t, w, vdd, decide, states, ui):
    """The old winner's hold race (design review R14), per transition k (decide[k]: the later deciding
    comparator at half swing; X the winner before, Y the new one, Z the next): from w's wa wb wc (wta's outputs),
    fa fb fc (tdd's hold nodes), wai wbi wci (tdd's buffered winners) and wwa wwb wwc (the hold copies), each
    need the shortest decision interval of Y's win (s) at which the hold still works:
      charge: Y's hold node must reach HOLD_LEVEL of vdd before Y loses as its pull-up sees it, wYn rising (its
              hold then covers Z's term as after a long win): interval - (wYn rises - fY through HOLD_LEVEL);
              where fY never gets there within two UI, the need is taken as interval + 2 UI;
      stale:  X's hold copy must fall before Z's buffered input rises (Z != X), or the term Z.WWx fires the
              other direction: interval - (wZi rises - wwX falls).
    Returns {win_need (the larger), win_need_charge, win_need_stale, hold_max, hold_min (wX falling to wwX
    falling), hold_charge_max (wY rising to fY at HOLD_LEVEL)}. Raises RuntimeError where an edge is missing."""
    half, names = vdd / 2, "abc"
    rise = {x: wm.crossings(t, w["w" + x], half, "rise") for x in names}
    lost = {x: wm.crossings(t, w[f"w{x}n"], half, "rise") for x in names}
    fall = {x: wm.crossings(t, w["w" + x], half, "fall") for x in names}
    ww_fall = {x: wm.crossings(t, w["ww" + x], half, "fall") for x in names}
    wi_rise = {x: wm.crossings(t, w[f"w{x}i"], half, "rise") for x in names}
    f_up = {x: wm.crossings(t, w["f" + x], HOLD_LEVEL * vdd, "rise") for x in names}

    def one(edges, lo, hi, what, k):
        e = edges[(edges > lo) & (edges < hi)]
        if len(e) != 1:
            raise RuntimeError(f"hold transition {k}: {len(e)} {what} edges")
        return float(e[0])
    charge, stale, hold, to_level = [], [], [], []
    for k, td in enumerate(decide):
        x, y = names[states[k - 1] if k else 0], names[states[k]]
        xf = one(fall[x], td - ui / 2, td + ui / 2, f"w{x} falling", k)
        yr = one(rise[y], td - ui / 2, td + ui / 2, f"w{y} rising", k)
        wwf = ww_fall[x][ww_fall[x] > xf]
        if not len(wwf):
            raise RuntimeError(f"hold transition {k}: ww{x} never falls after w{x}")
        hold.append(wwf[0] - xf)
        level = f_up[y][(f_up[y] > yr - ui / 4) & (f_up[y] < yr + 2 * ui)]
        if len(level):
            to_level.append(level[0] - yr)
        if k + 1 >= len(decide):
            continue
        interval = decide[k + 1] - td
        yf = one(fall[y], decide[k + 1] - ui / 2, decide[k + 1] + ui / 2, f"w{y} falling", k + 1)
        yn = one(lost[y], yf - ui / 4, yf + ui / 2, f"w{y}n rising", k + 1)
        charge.append(interval - (yn - level[0]) if len(level) else interval + 2 * ui)
        z = names[states[k + 1]]
        if z != x:
            zi = one(wi_rise[z], decide[k + 1] - ui / 4, decide[k + 1] + ui, f"w{z}i rising", k + 1)
            stale.append(interval - (zi - wwf[0]))
    if not charge or not stale:
        raise RuntimeError("hold: no transition gives a charge and a stale need")
    return {"win_need": max(max(charge), max(stale)), "win_need_charge": max(charge),
            "win_need_stale": max(stale), "hold_max": max(hold), "hold_min": min(hold),
            "hold_charge_max": max(to_level) if len(to_level) == len(decide) else 2 * ui}


def rx_back(run, vdd):
    points, decide, states = rx_stimulus(RX_MOVES, RX_T0, UI, RX_EDGE, RX_SKEW)
    stop = on_grid(decide[-1] + 2 * UI)
    vecs = [f"v({v})" for v in RX_VECS] + [f"v(xtdd.{v})" for v in HOLD_VECS]
    ctl = ["save " + " ".join(vecs), f"tran 0.25p {stop*1e12:.2f}p 0 {RX_TMAX*1e12:g}p", *WRITE,
           "linearize", "wrdata rx.txt " + " ".join(vecs)]
    run("rx_back", deck("receiver back end on comparator-like edges", rx_back_body(points), ctl,
                        options=RX_OPTIONS))
    t, w = read_waves(run.folder / "rx_back" / "rx.txt", RX_VECS + HOLD_VECS)
    ran_to(t, stop, "rx_back")
    res = rx_back_figures(t, w, vdd / 2, decide, states, RX_MOVES, UI)
    res.update(hold_needs(t, w, vdd, decide, states, UI))
    return res


# ---- the first divider's low-time need (rck pulses of shrinking width through sdly) ---------------------
# rck pulse at half swing, 5 ps ramps; 21 ps the nominal (rck 15.7-21.7 ps wide, the need 6.1-10.2 ps over
# tt, ss_hot, ss_cold, ff_hot): a need above 16 ps reads as 21 ps
DIV_WIDTHS = tuple(w * 1e-12 for w in (*range(6, 17), 21))
DIV_T0 = 100e-12
DIV_RST_END = 60e-12
DIV_PERIODS = 9
DIV_CHECK_FROM = 3            # pulses before the count window
DIV_CLKQ_TOL = 2e-12          # a clock-to-q this far from the widest case's: half-charged dynamic nodes
DIV_OPTIONS = "klu method=gear maxord=2 rshunt=1e9"     # KLU: the same figures as Sparse


def div_low_body(ks):
    """The first divider behind sdly, one copy a width DIV_WIDTHS[k] for k in ks."""
    lines = ["vdd vdd 0 {vdd}", f"vrst rst 0 pwl(0 {{vdd}} {DIV_RST_END*1e12:.1f}p {{vdd}} "
                                f"{DIV_RST_END*1e12+5:.1f}p 0)", "Cwrst rst 0 " + WIRE]
    for k in ks:
        flat = DIV_WIDTHS[k] - 5e-12
        lines += [f"vr{k} r{k} 0 pulse(0 {{vdd}} {DIV_T0*1e12:.3f}p 5p 5p {flat*1e12:.3f}p {UI*1e12:.4f}p)",
                  f"Cwr{k} r{k} 0 {WIRE}",
                  f"xs{k} vdd 0 r{k} 0 ck{k} sdly",
                  f"xd{k} vdd 0 ck{k} rst q{k} qb{k} div",
                  # the next divider's clock pin and des's clock buffer (as bench/div_char.sp)
                  f"Nlp{k} ql{k} q{k} vdd vdd pmos_lvt nfin=10", f"Nln{k} ql{k} q{k} 0 0 nmos_lvt nfin=10",
                  f"Cwl{k} ql{k} 0 {WIRE}"]
    return lines


def div_case(t, ck, q, vdd, t_from):
    """(rckd low time at the pin, clock-to-q rise, clock-to-q fall, toggles on every edge and full swing)."""
    half = vdd / 2
    m = t >= t_from
    rises = wm.crossings(t[m], ck[m], half, "rise")
    falls = wm.crossings(t[m], ck[m], half, "fall")
    if len(rises) < 3 or len(falls) < 3:      # the pulse did not get through sdly
        return (float("nan"), float("nan"), float("nan"), False)
    lows = [r - falls[falls < r][-1] for r in rises if np.any(falls < r)]
    qx = wm.crossings(t[m], q[m], half, "both")
    ok = len(qx) == len(rises)
    qr, qf = [], []
    for r in rises[:-1]:
        nxt = qx[(qx > r) & (qx < r + UI)]
        if len(nxt) != 1:
            ok = False
            continue
        (qr if wm.sample(t, q, [nxt[0] + 1e-12])[0] > half else qf).append(nxt[0] - r)
    ok = ok and np.min(q[m]) < 0.1 * vdd and np.max(q[m]) > 0.9 * vdd and len(qr) > 0 and len(qf) > 0
    return (float(np.mean(lows)), float(np.mean(qr)) if qr else np.nan, float(np.mean(qf)) if qf else np.nan,
            bool(ok))


def div_good(case, nominal, tol):
    """A case is good when it toggles cleanly with both clock-to-q within tol of the nominal's."""
    return bool(case[3] and abs(case[1] - nominal[1]) <= tol and abs(case[2] - nominal[2]) <= tol)


def div_search(measure, tol, n=len(DIV_WIDTHS)):
    """Bisection for the first divider's need over the widths 0..n-2 (n-1 is the nominal): measure(ks) runs the
    widths of the indices ks and returns {k: case}. The first run takes the nominal and the middle width. The
    need is the low time of the narrowest good width, the bracket starting below the narrowest (taken as bad,
    not run) and at the nominal (good). Returns (need, {k: case} of every width run). Raises ValueError where the
    nominal is not clean or the narrowest width run is good (the need lies below the widths)."""
    lo, hi = -1, n - 1
    mid = (lo + hi) // 2
    cases = dict(measure([mid, hi]))
    nominal = cases.get(hi)
    if nominal is None or not nominal[3]:
        raise ValueError("the widest case does not toggle cleanly")
    while True:
        if div_good(cases[mid], nominal, tol):
            hi = mid
        else:
            lo = mid
        if hi - lo <= 1:
            break
        mid = (lo + hi) // 2
        cases.update(measure([mid]))
    if hi == 0:
        raise ValueError("the narrowest case passes: the need lies below the cases")
    return cases[hi][0], cases


def div_low(run, vdd):
    stop = on_grid(DIV_T0 + DIV_PERIODS * UI)
    runs = []

    def measure(ks):
        name = f"div_low_{len(runs) + 1}"
        vecs = [f"v(ck{k}) v(q{k})" for k in ks]
        ctl = ["save " + " ".join(vecs), f"tran 0.25p {stop*1e12:.2f}p 0 1p", *WRITE, "linearize",
               "wrdata div.txt " + " ".join(vecs)]
        run(name, deck("first divider on shrinking rckd low times", div_low_body(ks), ctl, options=DIV_OPTIONS))
        run.cpu["div_low"] = run.cpu.get("div_low", 0.0) + run.cpu.pop(name)
        runs.append(name)
        t, w = read_waves(run.folder / name / "div.txt", [x for k in ks for x in (f"ck{k}", f"q{k}")])
        ran_to(t, stop, name)
        return {k: div_case(t, w[f"ck{k}"], w[f"q{k}"], vdd, DIV_T0 + DIV_CHECK_FROM * UI) for k in ks}
    need, cases = div_search(measure, DIV_CLKQ_TOL)
    # (width, low time, clk-q rise, fall, clean) of each width run, narrow to wide
    return need, [(DIV_WIDTHS[k], *cases[k]) for k in sorted(cases)]


# ---- des's 1:2 latches: setup and hold at ck6g4r, by bisection within one run -------------------------------
# One des on its div and sdly, clocked as in the receiver (ideal rck pulses, 18 ps at half swing, every UI). Each
# ck6g4r period holds two trials: rdat moves once near the rising edge (latch a1, open on ck low) and once near
# the falling edge (latch b1, open on ck high), and once more between them (so the direction alternates from one
# period to the next and rdat moves about every UI, as in the lane); each latch is read 30 ps after its edge.
# A trial's x is its data move - its edge. A unit is two periods at one x, rdat falling then rising: its four
# trials are the four kinds (rising or falling edge, rdat rising or falling), as one x of the grid before
# (doc/notes/103, 105). The setup edge is the largest x whose unit takes the new value in all four trials, the
# hold edge the least x whose unit keeps the old in all four; the run bisects each on a 0.5 ps grid. The first unit
# serves both; then every step runs one unit of each. It pauses after each step, reads the latches, halves the
# brackets and places the next step's moves (ngspice: stop when, alter of the rdat source's pwl, resume).
DES_RCK_START = 47.5e-12
DES_RST_END = 10e-12
DES_LO = -9e-12               # x of grid index 0
DES_STEP = 0.5e-12            # the grid (the figures' resolution)
DES_SPAN = 32                 # brackets start at index -1 and 31, neither run (-9.5 and +6.5 ps); 32 = 2^5, so
                              # each closes in DES_STEPS halvings
DES_STEPS = 5
DES_READ = 30e-12
DES_DUMMY = 39e-12            # the extra move, a1 opaque, b1 open
DES_EDGE = 6e-12              # rdat ramp
DES_RUN_STOP = 5e-9           # the run ends at its last pause, after the last read (~3.2 ns); never reached
# the lane deck's tolerances: 44 against 54 CPU s at ss_hot, the same figures (one trial inside the window
# read the other way)
DES_OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3 rshunt=1e10"


def des_body():
    """des on its div and sdly; rdat (source vd) held low until the run places its moves."""
    return ["vdd vdd 0 {vdd}",
            f"vrst rst 0 pwl(0 {{vdd}} {DES_RST_END*1e12-2.5:.2f}p {{vdd}} {DES_RST_END*1e12+2.5:.2f}p 0)",
            "Cwrst rst 0 " + WIRE,
            f"vrck rck 0 pulse(0 {{vdd}} {DES_RCK_START*1e12:.2f}p 5p 5p 13p {UI*1e12:.4f}p)", "Cwrck rck 0 " + WIRE,
            "xs vdd 0 rck 0 rckd sdly", "xv vdd 0 rckd rst ck ckb div",
            # the next divider's clock pin (as bench/des_latch.sp)
            "Nlp ckl ck vdd vdd pmos_slvt nfin=7", "Nln ckl ck 0 0 nmos_slvt nfin=8", "Cwckl ckl 0 " + WIRE,
            f"vd rd 0 pwl(0 0 {DES_RUN_STOP*1e12:.0f}p 0)", "Cwrd rd 0 " + WIRE,
            "xd vdd 0 rd ck 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 rck1g6 des"]


def des_x(i):
    return DES_LO + i * DES_STEP


def des_steps():
    """[[(unit, role)] a step]: unit u runs periods 1 + 2u (rdat falling) and 2 + 2u (rising); role 'both' (the
    first unit: both brackets), 'setup' or 'hold'. Period 0, before the first unit, is the warm-up (both trials
    at DES_LO, rdat rising)."""
    return [[(0, "both")]] + [[(2 * s - 1, "setup"), (2 * s, "hold")] for s in range(1, DES_STEPS)]


def des_control(vdd):
    """The run's control lines. Times of period j: ck6g4r rises at r0 + 2 UI (j + 1) and falls at f0 + 2 UI (j + 1),
    r0 and f0 its first rise and fall (measured at the first pauses). Echoes `des_edges r0 f0`, one
    `des_trial j edge x direction latch` line a trial and `des_end t` at the last pause."""
    half, per = vdd / 2, 2 * UI
    c = ["save v(ck) v(xd.a1) v(xd.b1) v(rd)",
         f"stop when v(ck) > {half:.6g}", f"tran 0.25p {DES_RUN_STOP*1e12:.0f}p 0 1p", "delete all",
         f"stop when v(ck) < {half:.6g}", "resume", "delete all",
         f"meas tran des_r0 when v(ck)={half:.6g} rise=1", f"meas tran des_f0 when v(ck)={half:.6g} fall=1",
         'echo "des_edges $&des_r0 $&des_f0"', "let los = -1", f"let his = {DES_SPAN - 1}", "let loh = -1",
         f"let hih = {DES_SPAN - 1}"]
    points = ["0 0"]
    level = 0

    def moves(j, x):
        nonlocal level
        out = []
        for n, (base, off, dx) in enumerate((("des_r0", per * (j + 1), x), ("des_r0", per * (j + 1) + DES_DUMMY, "0"),
                                             ("des_f0", per * (j + 1), x))):
            m = f"m{j}_{n}"
            out += [f"let {m} = {base} + {off:.9e} + {dx}", f"let {m}a = {m} - {DES_EDGE/2:.6e}",
                    f"let {m}b = {m} + {DES_EDGE/2:.6e}"]
            points.extend([f"$&{m}a {level * vdd:.6g}", f"$&{m}b {(1 - level) * vdd:.6g}"])
            level = 1 - level
        return out

    def read(j, edge, d, x):
        base, node, q = ("des_r0", "a1", f"q{j}r") if edge == "rise" else ("des_f0", "b1", f"q{j}f")
        return [f"let tq = {base} + {per * (j + 1) + DES_READ:.9e}", f"meas tran {q} find v(xd.{node}) at=$&tq",
                f'echo "des_trial {j} {edge} {x} {d} $&{q}"'], q

    for s, units in enumerate(des_steps()):
        if s == 0:
            c += moves(0, f"{DES_LO:.6e}")
        for u, role in units:
            lo, hi = ("loh", "hih") if role == "hold" else ("los", "his")
            c += [f"let mid{u} = floor(({lo} + {hi}) / 2)", f"let xu{u} = {DES_LO:.6e} + mid{u} * {DES_STEP:.6e}"]
            c += moves(1 + 2 * u, f"xu{u}") + moves(2 + 2 * u, f"xu{u}")
        last = 2 + 2 * units[-1][0]
        c += [f"alter @vd[pwl] = [ {' '.join(points)} ]",
              f"let tp = des_f0 + {per * (last + 1) + DES_READ + 1e-12:.9e}", "stop when time > $&tp", "resume",
              "delete all"]
        if s == 0:
            for edge in ("rise", "fall"):
                c += read(0, edge, 1, f"{DES_LO:.6e}")[0]
        for u, role in units:
            c += ["let nnew = 0", "let nold = 0"]
            for j, d in ((1 + 2 * u, -1), (2 + 2 * u, 1)):
                for edge in ("rise", "fall"):
                    lines, q = read(j, edge, d, f"$&xu{u}")
                    took, kept = ("nnew", "nold") if d > 0 else ("nold", "nnew")
                    c += lines + [f"if {q} > {half:.6g}", f"let {took} = {took} + 1", "else",
                                  f"let {kept} = {kept} + 1", "end"]
            if role in ("both", "setup"):
                c += ["if nnew > 3.5", f"let los = mid{u}", "else", f"let his = mid{u}", "end"]
            if role in ("both", "hold"):
                c += ["if nold > 3.5", f"let hih = mid{u}", "else", f"let loh = mid{u}", "end"]
    c += ['echo "des_end $&tp"', *WRITE, "wrdata des.txt v(ck) v(xd.a1) v(xd.b1) v(rd)"]
    return c


DES_EDGES = re.compile(r"^des_edges ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", re.M)
DES_TRIAL = re.compile(r"^des_trial (\d+) (rise|fall) ([-+0-9.eE]+) ([-+]?1) ([-+0-9.eE]+)\s*$", re.M)
DES_END = re.compile(r"^des_end ([-+0-9.eE]+)\s*$", re.M)


def parse_des(log):
    """(r0, f0, [(period, edge, x, direction, latch V)], end time) from the run's echoes; every line once."""
    e, end = DES_EDGES.findall(log), DES_END.findall(log)
    if len(e) != 1 or len(end) != 1:
        raise RuntimeError(f"des_win: {len(e)} edge lines and {len(end)} end lines, expected one each")
    trials = [(int(j), edge, float(x), int(d), float(q)) for j, edge, x, d, q in DES_TRIAL.findall(log)]
    return float(e[0][0]), float(e[0][1]), trials, float(end[0])


def des_replay(trials, half):
    """Replays the run's bisection on its trials (parse_des): every trial's period, edge, direction and x must be
    the ones the rule gives from the units read before it (x within 0.01 fs of the grid). Returns (setup bracket,
    hold bracket), each (lo, hi) grid indices: setup's lo the last x whose unit took the new value in all four
    trials, hi the first that did not; hold's hi the first x whose unit kept the old in all four, lo the last
    that did not. Raises ValueError on a trial out of its place, a missing latch value or a warm-up trial that
    keeps the old value."""
    want = [(0, "rise", 1, None), (0, "fall", 1, None)]
    for units in des_steps():
        for u, role in units:
            want += [(j, edge, d, (u, role)) for j, d in ((1 + 2 * u, -1), (2 + 2 * u, 1)) for edge in ("rise", "fall")]
    if len(trials) != len(want):
        raise ValueError(f"des: {len(trials)} trials, expected {len(want)}")
    los, his, loh, hih = -1, DES_SPAN - 1, -1, DES_SPAN - 1
    unit = []
    for (j, edge, x, d, q), (wj, wedge, wd, who) in zip(trials, want):
        if (j, edge, d) != (wj, wedge, wd):
            raise ValueError(f"des: trial {j} {edge} {d:+d} where {wj} {wedge} {wd:+d} was due")
        if not np.isfinite(q):
            raise ValueError(f"des: trial {j} {edge} read no latch value")
        new = (q > half) == (d > 0)
        if who is None:
            if abs(x - DES_LO) > 1e-17:
                raise ValueError(f"des: warm-up trial at {x*1e12:.2f} ps, not {DES_LO*1e12:.2f} ps")
            if not new:
                raise ValueError(f"des: the {edge} edge's trial at {x*1e12:.2f} ps keeps the old value: the window "
                                 "reaches past the search")
            continue
        u, role = who
        mid = (loh + hih) // 2 if role == "hold" else (los + his) // 2
        if abs(x - des_x(mid)) > 1e-17:
            raise ValueError(f"des: trial {j} {edge} at {x*1e12:.3f} ps, the bisection's x is {des_x(mid)*1e12:.3f} ps")
        unit.append(new)
        if len(unit) < 4:
            continue
        if role in ("both", "setup"):
            los, his = (mid, his) if all(unit) else (los, mid)
        if role in ("both", "hold"):
            loh, hih = (loh, mid) if not any(unit) else (mid, hih)
        unit = []
    return (los, his), (loh, hih)


def des_brackets_window(setup_bracket, hold_bracket):
    """(setup, hold) from des_replay's brackets: setup = - the last x that took the new value in all four trials,
    hold = the first x that kept the old in all four. Raises ValueError where a bracket is still open, ends at an
    index no trial ran (an edge past the search) or the two edges cross."""
    for name, (lo, hi) in (("setup", setup_bracket), ("hold", hold_bracket)):
        if hi - lo != 1:
            raise ValueError(f"des: the {name} bracket is still {lo}..{hi}")
        if lo < 0 or hi > DES_SPAN - 2:
            raise ValueError(f"des: the {name} edge lies outside {DES_LO*1e12:.1f}..{des_x(DES_SPAN - 2)*1e12:.1f} ps")
    if not setup_bracket[0] < hold_bracket[1]:
        raise ValueError(f"des: the unit at {des_x(setup_bracket[0])*1e12:.1f} ps took the new value and the one at "
                         f"{des_x(hold_bracket[1])*1e12:.1f} ps kept the old")
    return -des_x(setup_bracket[0]), des_x(hold_bracket[1])


def des_win(run, vdd):
    half = vdd / 2
    # its operating point (rdat low, as the run starts) is the run's nodeset: KLU alone failed it at ss_cold
    run("des_op", deck("des: operating point", des_body(), ["op", "print all > nodes.txt"],
                       options="method=gear maxord=2 rshunt=1e10"))
    ns = nodeset_of((run.folder / "des_op" / "nodes.txt").read_text())
    log = run("des_win", deck("des: setup and hold of the 1:2 latches", des_body() + [ns], des_control(vdd),
                              options=DES_OPTIONS))
    r0, f0, echoed, end = parse_des(log)
    if not (0 < r0 < f0 < r0 + 2 * UI):
        raise RuntimeError(f"des_win: ck6g4r's first rise and fall at {r0*1e12:.2f}, {f0*1e12:.2f} ps")
    setup_bracket, hold_bracket = des_replay(echoed, half)
    t, w = read_waves(run.folder / "des_win" / "des.txt", ["ck", "a1", "b1", "rd"])
    ran_to(t, end, "des_win")
    des_check_waves(t, w, half, r0, f0, echoed)
    setup, hold = des_brackets_window(setup_bracket, hold_bracket)
    return {"des_setup": setup, "des_hold": hold, "des_step": DES_STEP}


def des_check_waves(t, w, half, r0, f0, echoed):
    """The run's own waves against its echoes: ck6g4r periodic at 2 UI from r0 and f0 up to the last trial, rdat
    crossing half at every move (the trials' and the dummies'), each latch read within 20 mV of the echo."""
    per = 2 * UI
    last = max(j for j, *_ in echoed)
    for edges, t0, name in ((wm.crossings(t, w["ck"], half, "rise"), r0, "rises"),
                            (wm.crossings(t, w["ck"], half, "fall"), f0, "falls")):
        want = t0 + per * np.arange(last + 2)
        if len(edges) < len(want) or np.max(np.abs(edges[:len(want)] - want)) > 0.5e-12:
            raise RuntimeError(f"des_win: ck6g4r {name} off the 2 UI grid from its first edge")
    moves = []
    for j, edge, x, d, q in echoed:
        te = (r0 if edge == "rise" else f0) + per * (j + 1)
        moves.append(te + x)
        if edge == "rise":
            moves.append(te + DES_DUMMY)
        got = wm.sample(t, w["a1" if edge == "rise" else "b1"], [te + DES_READ])[0]
        if abs(got - q) > 20e-3:
            raise RuntimeError(f"des_win: trial {j} {edge}: latch {got:.3f} V in the waves, {q:.3f} V echoed")
    x = wm.crossings(t, w["rd"], half, "both")
    moves = np.sort(moves)
    if len(x) != len(moves) or np.max(np.abs(x - moves)) > 0.1e-12:
        raise RuntimeError(f"des_win: rdat crosses {len(x)} times where {len(moves)} moves were placed")


# ---- termination (spice/term.sp, the netlist's own values at the corner) ------------------------------
def term_values(cells, rfac, cfac):
    _, body = offset.subckt(cells, "term")
    vals = {}
    for line in body:
        w = line.split()
        if len(w) < 4 or w[0][0] not in "RrCc" or w[0].lower().startswith("cw"):
            continue
        m = re.fullmatch(r"\{([0-9.]+)([a-z]?)\*(rfac|cfac)\}", w[3].lower())
        if not m:
            raise RuntimeError(f"term: unexpected value {w[3]}")
        v = float(m.group(1)) * {"": 1, "p": 1e-12, "f": 1e-15, "k": 1e3, "n": 1e-9}[m.group(2)]
        vals[w[0].lower()] = v * (rfac if m.group(3) == "rfac" else cfac)
    r = {vals.get("rta"), vals.get("rtb"), vals.get("rtc")}
    if len(r) != 1 or None in r or "rtcm" not in vals or "ctcm" not in vals:
        raise RuntimeError(f"term: the star and common-mode values were not found ({vals})")
    return {"r": r.pop(), "rt": vals["rtcm"], "ct": vals["ctcm"]}


# ---- the bench -----------------------------------------------------------------------------------------
def measure(folder, header, cells, corner, parts=None, save=None):
    """The blocks dict at the corner. parts: the names of the parts to run (default all); save(dict) is
    called after each part with the figures so far. Any failure (a run, a figure) raises RuntimeError."""
    try:
        return _measure(folder, header, cells, corner, parts, save)
    except ValueError as err:
        raise RuntimeError(str(err)) from err


def _measure(folder, header, cells, corner, parts, save):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = Runner(folder, header, cells)
    vdd, rfac, cfac = corner["vdd"], corner["rfac"], corner["cfac"]
    lv = levels(vdd, rfac)
    res = {k: corner[k] for k in ("vdd", "temp", "rfac", "cfac", "wscale")}
    res = {"corner": corner["name"], **res, "levels": lv}
    res["term"] = term_values(cells, rfac, cfac)
    res["cpu_s"] = run.cpu

    def done():
        if save:
            save(res)

    want = set(parts or PARTS)
    if want - set(PARTS):
        raise RuntimeError(f"unknown parts {sorted(want - set(PARTS))}; the parts are {', '.join(PARTS)}")
    if "cmp" in want and "drv" not in want:
        raise RuntimeError("the comparator's walk (part cmp) takes the driver's pad waves: run part drv with it")
    if "cmp" in want:
        trip = cmp_trip(run, cells, lv, vdd)
        res["cmp"] = dict(trip)
        done()
        cases, cin = cmp_cases(run, lv, vdd, trip["trip"], trip["trip_half"])
        res["cmp"].update({"c_in": float(np.mean(list(cin.values()))), "c_in_pins": cin, "cases": cases})
        done()
    if "drv" in want:
        dc = drv_ac(run)
        shape, tx = drv_tx(run, vdd, (dc["v_pad_high"] + 2 * dc["v_pad_low"]) / 3)
        res["drv"] = {**dc, **shape}
        res["tx"] = tx
        done()
    if "cmp" in want:
        res["cmp"]["cases"] += cmp_walk(run, res, vdd, {"full": res["cmp"]["trip"], "half": res["cmp"]["trip_half"]})
        done()
    if "rx" in want:
        res["rx"] = rx_back(run, vdd)
        done()
        need, cases = div_low(run, vdd)
        res["rx"]["div_low_need"] = need
        # (rck width, low time, clock-to-q rise, fall, clean) of each width run; null where the pulse did not
        # get through sdly
        res["rx"]["div_cases"] = [[None if x != x else x for x in c] for c in cases]
        done()
        res["rx"].update(des_win(run, vdd))
        done()
    return res


PARTS = ("cmp", "drv", "rx")


def summary(res):
    lines = []

    def walk(prefix, v):
        if isinstance(v, dict):
            for k, x in v.items():
                walk(f"{prefix}.{k}" if prefix else k, x)
        elif isinstance(v, list):
            if v and isinstance(v[0], dict):
                lines.append(f"{prefix}: {len(v)} entries")
            elif v and isinstance(v[0], (int, float)):
                a = np.array([np.nan if x is None else x for x in v], dtype=float)
                lines.append(f"{prefix}: {len(v)} values, {np.nanmin(a):.4g} .. {np.nanmax(a):.4g}")
            else:
                lines.append(f"{prefix}: {len(v)} items")
        else:
            lines.append(f"{prefix} = {v:.6g}" if isinstance(v, float) else f"{prefix} = {v}")
    walk("", res)
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description="the model's block measurements at one corner")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", help="run folder (default build/run/blocks-CORNER)")
    ap.add_argument("--parts", help="comma list of " + ",".join(PARTS))
    args = ap.parse_args(argv)
    folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"blocks-{args.corner}"
    corner = corner_of(args.corner)
    out = folder / "blocks.json"

    def save(res):
        folder.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(res, indent=1) + "\n")

    try:
        res = measure(folder, spicerun.header(args.corner), cells_text(), corner,
                      parts=args.parts.split(",") if args.parts else None, save=save)
    except (RuntimeError, ValueError, OSError) as err:
        print(f"blocks: {err}", file=sys.stderr)
        return 1
    save(res)
    for line in summary(res):
        print(line)
    print(f"cpu_s.total = {sum(res['cpu_s'].values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
