# ======================================================================================================
# blocks_cmp.py: the comparator's trips, trim transfer and delays
# ======================================================================================================
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import measure as wm, model, offset  # noqa: E402
from blocks_common import (COMPARATORS, DONE, IIN_RX, NODE, UI, WIRE, WRITE, deck, initial_of,  # noqa: E402
                           node_value, nodes_of, nodeset_of, on_grid, ran_to, read_waves)

# servo
SERVO_GAIN = 10
DVT = 5e-3                    # sensitivity step

# delay against input ramps
RAMPS = (8e-12, 30e-12)       # away cases; 16 ps lies within 0.7 ps of their log-slope line at tt
AWAY_R = (2e-3, 4e-3, 8e-3)   # overdrive of the comparator that is not deciding
CASE_START = 10e-12           # ramps start here, from the start state's own operating point (doc/notes/192)
CASE_STOP = 250e-12           # cap, the 2 mV away case decides by ~190 ps at ss_hot (later counts as null)
CASE_SETTLED = 0.25           # the run stops once every output lies within this share of vdd of its new rail
CASE_TMAX = 1e-12             # largest step (doc/notes/100)

# input capacitance
CIN_FREQ = 3.2e9
CIN_DIF = 20e-3


# ---- servo operating points -------------------------------------------------------------------------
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


# every device's trip sensitivity is measured at code 0 and at the trim's two ends (cmp_trip)
ENDS = {"zero": 0, "pos": offset.MAX_CODE, "neg": -offset.MAX_CODE}
CMP_LEVELS = ("cal", "full", "half")     # vcal for the calibration, the two crossings for the residual
SWITCH_OFF = 0.1                         # a DAC path at code 0 carries under this share of its current at an
                                         # end (an off base cell leaks 2.3 % of its on current at ss_hot)
SWITCH_FLOOR = 1e-7                      # A, above a decoder gate's leakage (up to tens of nA at ss_hot) and
                                         # below a DAC path's current at its end (a base cell ~1 uA)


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


# ---- trim decoder and each code's operating point ---------------------------------------------------
# Each code's servo point starts from a .nodeset put together from the three solved ends (code_nodeset). From a
# nodeset far from its solution a servo point falls back to gmin stepping, 0.4-1 s a point (doc/notes/101, 190).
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

    # transfer, one circuit (cN.cir) a code with its own nodeset, all in one ngspice run
    m = offset.MAX_CODE
    ctl, files = [], {}
    for code in range(-m, m + 1):
        name = f"c{code}.cir"
        files[name] = deck(f"comparator transfer at code {code}", trip_body(lv["full"]) + [
            code_nodeset(graph, ports, code, vdd, ref)], [], options=TRANSFER_OPTIONS).split(".control")[0].replace(
            ".include cells.spice", ".include cmp_cells.spice") + ".end\n"
        ctl += [f"source {name}"] + code_alters(code, vdd) + trip_echo(
            f"code{code}", ids_echo(f"code{code}", switched)) + ["remcirc"]
    # Each circuit reads only cmp, bias_rx and the netlist's lines outside any subcircuit, because reading the
    # whole netlist 127 times took 3.5 of the deck's 8.8 CPU s at tt.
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


# Tight Newton tolerances for the transfer's points. From a nodeset near the solution, Newton under the default
# ones (the nodes moving by under reltol x V + vntol between two steps) stops a step or two early, with a trim
# path's stack nodes 0.5 mV out (2 % of its current in subthreshold). These take one or two steps more.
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


# ---- delay against input ramps ----------------------------------------------------------------------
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
# One operating point serves the start states and the input capacitance. keepopinfo keeps the AC analysis's
# (plot op1), whose nodes become the nodesets. KLU goes first and Sparse where it fails, because KLU's gmin
# stepping took 5.5 against Sparse's 8.8 CPU s at ss_cold with the same C to 5 digits (doc/notes/193).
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
    # settled counts the outputs near their new rail and stops the run when all are (it reads, never loads)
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
    # linearize fills the grid up to the tran line's stop, so the run's own last time point is echoed to cut it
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
    # One run per overdrive, each ending where its own outputs have settled, because the 8 and 4 mV cases decide
    # 50-70 ps before the 2 mV ones (doc/notes/192).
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


# ---- delay in the receiver on the model's pad waves -------------------------------------------------
WALK_ORDER = 5                # 32 bits: every 5-bit history, every transition kind
WALK_WARM = 4                 # bits of the walk's own end before it
WALK_T0 = 120e-12             # first symbol; the inputs hold the start state before
WALK_STEP = 1e-12             # input wave grid
WALK_TOL = 0.2e-3             # input corners kept where a straight line misses the wave by more
# the lane deck's options and step (bench/lane.py), under which the decision times the model is held against ran
WALK_OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3 rshunt=1e9"
WALK_TMAX = 2.25e-12
# The walk's operating point is solved under the default tolerances, each set of options in turn until one
# converges. At ss_cold Sparse failed where KLU converged, and KLU where Sparse did, as bias_rx changed
# (doc/notes/163). KLU goes first because its gmin stepping took 3.9 against Sparse's 13.6 CPU s at tt and 7.6
# against 9.3 s at ss_cold (doc/notes/193).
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
                # A half comparator whose input sat within a fraction of a mV of its trip may never have left
                # its new level. It has no edge to time, as in the model's decision.
                already = (np.interp(tc[i], t, outs[j]) > half) == (sense > 0)
                if kind == "half" and already:
                    continue
                raise RuntimeError(f"walk transition {k}: {COMPARATORS[j]} does not follow its input")
            cases.append(dict(kind=kind, out="rise" if sense > 0 else "fall", slope=float(slope[i]),
                              delay=float(oc[0] - tc[i]), v_trip=float(trip), k=k, source="walk"))
    return cases


# An operating point alone (op) is solved with rckk held at vdd, so that it is the rest state. tdd's one-shot loop
# (rck -> m -> rst -> rck) has a second point near mid-rail. Without the hold no gmin or source stepping found a
# point at ss_hot, and bench/rx_timing.py's nominal copy landed mid-rail at ff (doc/notes/236).
REST = "Vrest_rckk xtdd.rckk 0 {vdd}"


def cmp_walk(run, blocks, vdd, trips):
    """Three comparators on one bias_rx with the wta, tdd and sdly as rx.sp wires them, ra, rb and rc carrying
    toril.model's pad waves (on the drv and term measured before) over a de Bruijn walk. Each deciding comparator
    edge is a case (kind, out, slope at its trip crossing, delay), as the model's decisions use it."""
    states, times, t, waves, stop = walk_stimulus(blocks)
    body = walk_body(t, waves)
    # The operating point is solved under the default tolerances first, because under the lane's loose ones gmin
    # and source stepping fail at ss_cold (doc/notes/163). The walk starts from it with every node held by .ic,
    # as the lane does.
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
