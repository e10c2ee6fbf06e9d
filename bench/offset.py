# ======================================================================================================
# offset.py: comparator mismatch run at one corner
# ======================================================================================================
"""Comparator offset bench: raw offset, calibration and residual of seeded comparators."""
import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import cost, junction, offset, progress, spicerun  # noqa: E402

# ---- bench constants ---------------------------------------------------------------------------------
CELLS = ["cmp", "bias_rx"]
SAMPLES = 100
IIN = 20e-6
SERVO_GAIN = 10
LOCK_MV = 50.0
OPTIONS = ".options rshunt=1e9"
RS_RATIO, RS_OFFSET = 0.32, 5e-3
SWING_HIGH, SWING_LOW = 0.100, 0.050
TEMP_ENDS = (0.0, 105.0)
SUPPLY_RANGE = (0.665, 0.735)  # --vdd-tx, --vdd-rx: 0.7 V +-5 %, each die's own supply

# ---- transient timing --------------------------------------------------------------------------------
EDGE = 20e-12                 # every control's edge (100 ps: more transients stopped)
FIRST = 1.0e-9                # cal to first read
SLOT = 0.5e-9                 # code step to read, near the predicted toggle
SLOT_FAR = 0.2e-9             # code step to read, out saturated (0.1 ns: two reads of 100 toggled a code early)
STAIR = 0.1e-9                # code step to a node dump of the nominal staircase
SETTLE_JUMP = 2e-9            # a jump of the code: the bias line recovers (0.9 mV at 0.3 ns, 0.13 at 2.3 ns)
TMAX = "20p"                  # 50p: 45 of 100 trip runs stopped at ff_cold
SEARCH_TMAX = "40p"           # the search's reads: 19 % fewer Newton iterations than 20p, the same reads on 39 of 40
                              # samples at ff_cold, the 40th stopped (its fallback runs at 10p)
# a sample whose transient stopped ("timestep too small", 9 of 20 trip runs at ff_cold) runs again with each of
# these in turn (options, TMAX); 10p and 5p moved its trip points by 0.005 mV, the looser tolerances by 0.03 mV
# (sample 1 at ff_cold)
FALLBACKS = (("", "10p"), ("", "5p"), ("abstol=1e-10 vntol=1e-5", "10p"))
START_DIF = -0.1              # start state: out low for any sample
ANALOG = 10e-3                # a node that moves this much from the start state to the servo state is analog
# servo operating points: the trip point is 10 (vdd / 2 - out), so out's Newton tolerance (reltol 1e-3) left it
# 0.06 mV apart between two nodesets at +63; at 1e-5 both agree to 0.0001 mV at no extra cost (10 samples, tt)
POINT_OPTIONS = "reltol=1e-5"
SEARCH_MARGIN = 4             # codes past a toggle met in short slots, read again
SEARCH_WIDER = 12             # second pass, past the prediction
NEAR = 4                      # full-slot codes before the predicted toggle (2: two of 100 toggled a code early)
PREDICT_LEAST = 3             # least code of the servo point that places a sample's toggle
FORCED_DEVICE = "N1"           # --beyond-range: the inp side of the input pair (spice/cmp.sp)


LINES = ["t0", "t1", "t2", "t3", "t4", "t5", "sg"]


def code_values(code, vdd):
    """Voltages of the seven code lines."""
    return {name: vdd * bit for name, bit in zip(LINES, offset.code_lines(code))}


def crossing_levels(vdd, rfac):
    """The driver's levels (spice/drv.sp) at the receiver: a full transition crosses midway between V_H and V_L,
    a half transition at V_L."""
    rs = RS_RATIO * vdd + RS_OFFSET
    return {"full": rs + (SWING_HIGH - SWING_LOW) * rfac / 2, "half": rs - SWING_LOW * rfac}


def supply(text):
    """V of --vdd-tx or --vdd-rx: a supply within the specification's 0.7 V +-5 %."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: give a supply in V") from None
    lo, hi = SUPPLY_RANGE
    if not lo - 1e-9 <= value <= hi + 1e-9:
        raise argparse.ArgumentTypeError(f"{text}: a supply lies within {lo:g} to {hi:g} V (0.7 V +-5 %)")
    return value


def header_at(header, vdd):
    """The header with its supply parameter at vdd (process, temperature and the other params kept)."""
    text, count = re.subn(r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", header, flags=re.M)
    if count != 1:
        raise ValueError(f"the header has {count} .param vdd lines, not one")
    return text


def cells_text():
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "spice" / f"{c}.sp").read_text() for c in CELLS)


def fixture():
    """Bias, code lines, servo and the comparator; cal, cm, dif and the seven code lines are pwl sources (value
    at t = 0 for an operating point) that each sample alters; each line moves once at a change of code."""
    lines = [OPTIONS,
             "vdd vdd 0 {vdd}",
             "vhalf half 0 {vdd/2}",
             "vgain gain 0 0",
             "vcm cm 0 pwl(0 0 1 0)",
             "vdif dif 0 pwl(0 0 1 0)",
             "vcalc calc 0 pwl(0 0 1 0)",
             f"iin vdd iin {IIN:g}",
             "xb vdd 0 iin cbias dbias vcal bias_rx"]
    lines += [f"v{name} {name} 0 pwl(0 0 1 0)" for name in LINES]
    lines += ["Bp pp 0 V = v(cm) + 0.5*v(gain)*(v(half) - v(out)) + 0.5*v(dif)",
              "Bn pn 0 V = v(cm) - 0.5*v(gain)*(v(half) - v(out)) - 0.5*v(dif)",
              "xc vdd 0 pp pn calc vcal t0 t1 t2 t3 t4 t5 sg cbias out cmp",
              "Nla z out 0 0 nmos_rvt nfin=2 m=2",
              "Nlb z out vdd vdd pmos_rvt nfin=2 m=2"]
    return junction.annotate("\n".join(lines)) + "\n"


def hold_at(values, vdd):
    """alter lines that hold each control at a constant (an operating point's state)."""
    return [f"alter @v{name}[pwl] = [ 0 {value:.6g} 1 {value:.6g} ]" for name, value in expand(values, vdd).items()]


def sample_alters(body, seed, forced=None):
    """delvtrand of every transistor of one sample; forced {device: V} adds to the drawn values (by hand only)."""
    shift = offset.draw(body, seed)
    for name, value in (forced or {}).items():
        shift[name] += value
    return [f"alter @n.xc.{name.lower()}[delvtrand] = {value:.6e}" for name, value in shift.items()]


# ---- one transient a sample --------------------------------------------------------------------------
class Timeline:
    """Piecewise-linear controls of one transient and the measurements made on it."""

    def __init__(self, k, start, vdd):
        self.k, self.t, self.vdd = k, 0.0, vdd
        self.code, self.jumped = start.get("code", 0), False
        self.now = expand(start, vdd)
        self.points = {name: [(0.0, value)] for name, value in self.now.items()}
        self.lines, self.n = [], 0

    def set(self, **values):
        if "code" in values:
            self.jumped = self.jumped or abs(values["code"] - self.code) > 1
            self.code = values["code"]
        for name, value in expand(values, self.vdd).items():
            if self.points[name][-1][0] < self.t:
                self.points[name].append((self.t, self.now[name]))
            self.points[name].append((self.t + EDGE, value))
            self.now[name] = value
        self.t += EDGE

    def wait(self, least):
        self.t += max(least, SETTLE_JUMP if self.jumped else 0.0)
        self.jumped = False

    def read(self, state, code, half, wait):
        self.wait(wait)
        self.n += 1
        self.lines += [f"meas tran r{self.n} find v(out) at={self.t:.6e}", f"let lv{self.n} = r{self.n} gt {half:.6g}",
                       f"echo \"read {self.k} {state} {code} $&lv{self.n}\""]

    def control(self):
        pwl = []
        for name, pts in self.points.items():
            pts = pts + [(self.t + 1e-9, self.now[name])]
            pwl.append(f"alter @v{name}[pwl] = [ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + " ]")
        stop = self.t + 0.1e-9
        return pwl + [f"tran 1p {stop:.6e} 0 $tmax", "let tend = time[length(time) - 1]",
                      f"let ok = tend ge {stop * (1 - 1e-9):.9e}"] + self.lines + [
            f"echo \"sample_end {self.k} $&ok\"", "destroy all"]


def expand(values, vdd):
    """Controls by source name, a code given as its seven line voltages."""
    out = {name: value for name, value in values.items() if name != "code"}
    if "code" in values:
        out.update(code_values(values["code"], vdd))
    return out


def start_state(levels):
    return {"calc": 0.0, "cm": levels["full"], "dif": START_DIF, "code": 0}


def search(k, state, pads, direction, count, levels, vdd):
    """Reads at code 0, then one code a slot for `count` codes in `direction`, cal asserted, pads at `pads`."""
    line = Timeline(k, start_state(levels), vdd)
    line.set(calc=vdd, cm=pads, dif=0.0)
    line.read(state, 0, vdd / 2, FIRST)
    for step in range(1, count + 1):
        line.set(code=direction * step)
        line.read(state, direction * step, vdd / 2, SLOT)
    return line.control()


def place_code(trip0, lsb):
    """The code of a sample's second trip point at vcal: its toggle by the nominal LSB (mV), PREDICT_LEAST or
    more from code 0 on the side the trip point at code 0 (mV) calls for."""
    code = int(np.clip(round(-trip0 / lsb), -offset.MAX_CODE, offset.MAX_CODE))
    if abs(code) < PREDICT_LEAST:
        return PREDICT_LEAST if trip0 <= 0 else -PREDICT_LEAST
    return code


def predicted_toggle(trip0, trip1, code1):
    """(direction, toggle code) of the search from the trip points at vcal (mV) at code 0 and code1: a trip
    point below 0 reads high, so the search goes up and toggles at the first code whose trip point lies above
    0 on the line through the two (down and below 0 for one above 0). A trim that does not move the trip point
    upward predicts the end of the range."""
    direction = 1 if trip0 < 0 else -1
    slope = (trip1 - trip0) / code1
    if not slope > 0:
        return direction, direction * offset.MAX_CODE
    cross = -trip0 / slope
    code = math.floor(cross) + 1 if direction > 0 else math.ceil(cross) - 1
    if code * direction <= 0:
        code = direction
    return direction, int(np.clip(code, -offset.MAX_CODE, offset.MAX_CODE))


def calibration(k, direction, toggle, levels, vdd):
    """The search toward a predicted toggle code: cal rises with both pads at the full crossing level (read at
    code 0), then one code a slot to one code past the toggle, slots short more than NEAR codes before it."""
    half = vdd / 2
    line = Timeline(k, start_state(levels), vdd)
    line.set(calc=vdd, cm=levels["full"], dif=0.0)
    line.read("on", 0, half, FIRST)
    last = max(-offset.MAX_CODE, min(offset.MAX_CODE, toggle + direction))
    for step in range(1, abs(last) + 1):
        code = direction * step
        line.set(code=code)
        line.read("on", code, half, SLOT if abs(toggle - code) <= NEAR else SLOT_FAR)
    return line.control()


def off_reads(k, found, levels, vdd):
    """Reads with the pads at 0 V (far transmitter unpowered), cal asserted, at the start code and either side
    of the toggle."""
    line = Timeline(k, start_state(levels), vdd)
    line.set(calc=vdd, cm=0.0, dif=0.0)
    line.read("off", 0, vdd / 2, FIRST)
    for code in offset.off_codes(found):
        line.set(code=code)
        line.read("off", code, vdd / 2, SLOT)
    return line.control()


def servo(k, code, points, levels, vdd):
    """Servo operating points of sample k at one code: (tag, crossing) each, then the sample's end marker."""
    lines = [f"alter vgain dc = {SERVO_GAIN}"] + hold_at({"calc": 0.0, "dif": 0.0, "code": code}, vdd)
    for tag, cm in points:
        lines += hold_at({"cm": levels[cm]}, vdd) + ["op", "let tv = (v(pp) - v(pn))*1e3", "let ov = v(out)",
                                                f"echo \"trip {k} {tag} $&tv $&ov {code}\"", "destroy all"]
    return lines + [f"echo \"sample_end {k} 1\""]


def stair(codes, names, levels, vdd):
    """The nominal comparator taken to each code in turn (0 first, then up, then down), every node written to
    stair.txt; returns the control lines and the time of each code's dump. The dumps only seed operating points,
    so a jump of the code holds STAIR too."""
    line = Timeline(0, start_state(levels), vdd)
    order = [0] + sorted(c for c in set(codes) if c > 0) + sorted((c for c in set(codes) if c < 0), reverse=True)
    at = {}
    for code in order:
        if code:
            line.set(code=code)
        line.jumped = False
        line.wait(STAIR)
        at[code] = line.t
    line.lines += ["set wr_singlescale", "wrdata stair.txt " + " ".join(f"v({name})" for name in names)]
    return line.control(), at


# ---- decks -------------------------------------------------------------------------------------------
NODE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def deck(control, nodeset="", options="", tmax=TMAX):
    return ("* comparator offset bench\n.include header.spice\n.include cells.spice\n" + fixture() + nodeset
            + (f".options {options}\n" if options else "") + f".control\nset noaskquit\nset tmax = {tmax}\n"
            + "\n".join(control) + "\necho \"offset_run_done = 1\"\nquit\n.endc\n.end\n")


def done(log):
    if "offset_run_done = 1" not in log:
        raise RuntimeError("ngspice did not reach the end of its control block")


def nominal_control(levels, vdd):
    """Node voltages of the nominal comparator in the start state and the servo state (code 0)."""
    start = start_state(levels)
    servo_state = dict(start, dif=0.0)
    return hold_at(start, vdd) + ["op", "print all > start_nodes.txt", "let vc = v(vcal)",
                                  "echo \"vcal_v = $&vc\"", "destroy all"] + hold_at(servo_state, vdd) + [
        f"alter vgain dc = {SERVO_GAIN}", "op", "print all > servo_nodes.txt", "destroy all", "alter vgain dc = 0",
        "echo \"sample_end 0 1\""]


def node_values(path):
    found = {name: float(value) for name, value in NODE.findall(path.read_text()) if "#" not in name}
    if len(found) < 50:
        raise RuntimeError(f"{path.name}: {len(found)} node voltages, the nominal operating point is incomplete")
    return found


def nodeset(values):
    if isinstance(values, Path):
        values = node_values(values)
    return ".nodeset " + " ".join(f"v({name})={value}" for name, value in values.items()) + "\n"


def stair_values(path, names, at):
    """{code: {node: V}} of the staircase's dumps, for the codes the transient reached."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != len(names) + 1:
        raise RuntimeError(f"{path.name}: {rows.shape[1]} columns for {len(names)} nodes")
    out = {}
    for code, t in at.items():
        i = np.searchsorted(rows[:, 0], t * (1 + 1e-9), side="right") - 1
        if i >= 0 and rows[-1, 0] >= t * (1 - 1e-9):
            out[code] = dict(zip(names, rows[i, 1:]))
    return out


def composed(stair_at, start, servo_nodes):
    """Nodeset of a code: the staircase's digital and DAC nodes at that code, the nominal servo state's analog
    nodes (those that move by ANALOG or more from the start state to the servo state)."""
    return {name: (value if abs(value - start[name]) >= ANALOG else stair_at[name])
            for name, value in servo_nodes.items()}


SAMPLE_END = re.compile(r"^sample_end (\d+) (\S+)\s*$", re.M)


def blocks_of(log):
    """{k: the log's lines of sample k} for every sample whose transients ran to their end."""
    out, k, lines = {}, None, []
    for line in log.splitlines():
        m = re.match(r"^sample_begin (\d+)\s*$", line)
        if m:
            k, lines = int(m.group(1)), []
            continue
        m = SAMPLE_END.match(line)
        if m and k is not None and int(m.group(1)) == k:
            if float(m.group(2)) == 1:
                out.setdefault(k, []).extend(lines)
            k = None
            continue
        if k is not None:
            lines.append(line)
    return out


class Runner:
    """Runs each sample's control block in one ngspice run; a sample whose transient stopped before its end, or
    that ngspice did not reach, runs again with the fallback settings; the log returned holds complete samples
    only."""

    def __init__(self, folder, header, cells, analyse_only):
        self.folder, self.header, self.cells, self.analyse_only = folder, header, cells, analyse_only
        self.fallbacks = []
        self.cpu = {}

    def one(self, name, control, ns, header, options="", tmax=TMAX):
        where = self.folder / name
        if not self.analyse_only:
            t0 = os.times()
            try:
                spicerun.run_deck(deck(control, ns, options, tmax), where, header_text=header or self.header,
                                  extra_files={"cells.spice": self.cells})
            except RuntimeError:
                pass
            t1 = os.times()
            group = "stair" if name.endswith("_stair") else name.split("_")[0]
            self.cpu[group] = self.cpu.get(group, 0.0) + t1.children_user + t1.children_system - (
                t0.children_user + t0.children_system)
        log = (where / "run.log").read_text()
        if "offset_run_done = 1" not in log and blocks_of(log):
            # ngspice stopped inside a sample (doc/notes/180): the samples it finished stand, the rest run again
            print(f"offset: {name}: ngspice stopped before the end of its control block; the samples it did not "
                  f"finish run again", file=sys.stderr)
            return log
        done(log)
        return log

    def __call__(self, name, blocks, ns="", header=None, options="", tmax=TMAX):
        def control(keys):
            lines = []
            for k in keys:
                lines += [f"echo \"sample_begin {k}\""] + blocks[k]
            return lines
        log = self.one(name, control(blocks), ns, header, options, tmax)
        good = blocks_of(log)
        failed = [k for k in blocks if k not in good]
        self.fallbacks += [(name, k) for k in failed]
        for i, (options, tmax) in enumerate(FALLBACKS, 1):
            if not failed:
                break
            log2 = self.one(f"{name}_fallback{i}", control(failed), ns, header, options, tmax)
            good.update({k: v for k, v in blocks_of(log2).items() if k in failed})
            failed = [k for k in failed if k not in good]
        if failed:
            raise RuntimeError(f"{name}: samples {failed} stopped in every run")
        return "\n".join("\n".join(good[k]) for k in sorted(good)) + "\n" + "\n".join(
            line for line in log.splitlines() if line.startswith("vcal_v"))

    def points(self, name, wanted, control, nodesets, fallback, header, half):
        """Servo operating points, one ngspice run a code from that code's nodeset; wanted {code: {k: [(tag,
        crossing), ...]}}, control(k, code, points) the lines of one sample. A sample whose points did not all
        lock within LOCK_MV of half runs again in one run from the fallback nodeset (gmin stepping at each
        change of code). Returns the lines of every point and the count of samples run again."""
        def lines(group, code):
            out = []
            for k, pts in group.items():
                out += [f"echo \"sample_begin {k}\""] + control(k, code, pts)
            return out

        def locked(block, k, pts):
            seen = {}
            for kk, tag, mv, out, _ in offset.TRIP.findall("\n".join(block)):
                try:
                    if int(kk) == k and math.isfinite(float(mv)) and abs(float(out) - half) <= LOCK_MV * 1e-3:
                        seen[tag] = True
                except ValueError:
                    continue
            return all(seen.get(tag) for tag, _ in pts)

        text, failed = [], {}
        for code in sorted(wanted):
            group = wanted[code]
            try:
                got = blocks_of(self.one(f"{name}_{code_label(code)}", lines(group, code), nodesets(code), header,
                                         POINT_OPTIONS))
            except RuntimeError:
                got = {}
            for k, pts in group.items():
                if k in got and locked(got[k], k, pts):
                    text += got[k]
                else:
                    failed.setdefault(code, {})[k] = pts
        if failed:
            again = []
            for code, group in failed.items():
                again += lines(group, code)
            got = {}
            log = self.one(f"{name}_fallback", again, fallback, header, POINT_OPTIONS)
            for k, block in blocks_of(log).items():
                got.setdefault(k, []).extend(block)
            for code, group in failed.items():
                for k, pts in group.items():
                    if not locked(got.get(k, []), k, pts):
                        raise RuntimeError(f"{name}: sample {k} at code {code:+d}: a servo point did not lock")
            text += [line for block in got.values() for line in block]
        return "\n".join(text) + "\n", sum(len(group) for group in failed.values())


def code_label(code):
    return f"p{code}" if code > 0 else (f"m{-code}" if code < 0 else "0")


# ---- the bench ---------------------------------------------------------------------------------------
def measure(run, body, n, levels, vdd, other, header, forced=None):
    half = vdd / 2
    samples = range(1, n + 1)

    def parse(log, tags=()):
        return offset.parse_log(log, n, list(tags), half, LOCK_MV * 1e-3)

    def sample(k, lines):
        """Lines of sample k with its mismatch; k = 0 is the nominal comparator (every delvtrand 0)."""
        if k == 0:
            return [f"alter @n.xc.{name.lower()}[delvtrand] = 0" for _, name, _ in offset.devices(body)] + lines
        return sample_alters(body, k, (forced or {}).get(k)) + lines

    def search_again(name, state, pads, keys, start, reach):
        """Searches of the samples whose reads did not decide, each pass reaching further."""
        for count in (SEARCH_WIDER, offset.MAX_CODE):
            if not keys:
                break
            blocks = {k: sample(k, search(k, state, pads, offset.search_step(start(k)),
                                          min(offset.MAX_CODE, reach(k) + count), levels, vdd)) for k in keys}
            reads.update(parse(run(f"{name}_{count}", blocks, ns_start, tmax=SEARCH_TMAX))[0])
            keys = [k for k in keys if not offset.decided(reads[(k, state)])]

    def nominal(name, hdr):
        """The nominal comparator's node voltages in the start state and the servo state (code 0)."""
        run(name, {0: nominal_control(levels, vdd)}, header=hdr)
        return node_values(run.folder / name / "start_nodes.txt"), node_values(run.folder / name / "servo_nodes.txt")

    def seeds(name, codes, start, hdr, steps):
        """A staircase of the nominal comparator over codes; its dumps are added to steps {code: nodes}."""
        control, at = stair(codes, list(start), levels, vdd)
        run.one(name, ["echo \"sample_begin 0\""] + control, nodeset(start), hdr)
        dumps = run.folder / name / "stair.txt"
        if dumps.exists():
            steps.update(stair_values(dumps, list(start), at))

    def seeded(steps, start, servo_nodes):
        """Nodeset of a code: composed from the staircase's dump at that code, else the servo state's (an
        operating point then takes gmin stepping)."""
        return lambda code: nodeset(composed(steps[code], start, servo_nodes) if code in steps else servo_nodes)

    def points(name, wanted, nodesets, fallback, hdr=None):
        return run.points(name, wanted, lambda k, code, pts: sample(k, servo(k, code, pts, levels, vdd)),
                          nodesets, fallback, hdr, half)

    def split(log, keys):
        return "\n".join(line for line in log.splitlines() if offset.of_samples(line, keys))

    progress.phase("nominal comparator")
    start, servo_nodes = nominal("nominal", header)
    ns_start, ns_servo, steps = nodeset(start), nodeset(servo_nodes), {}
    ns_code = seeded(steps, start, servo_nodes)
    log0 = (run.folder / "nominal" / "run.log").read_text()
    vcal = spicerun.values(log0).get("vcal_v", float("nan"))
    if not math.isfinite(vcal):
        raise RuntimeError("the nominal run printed no vcal")
    at_vcal = dict(levels, vcal=vcal)

    # trip points at the end codes: the nominal comparator's first (they place the search), then every sample's
    progress.phase("trip points at the end codes")
    seeds("ends_stair", (offset.MAX_CODE, -offset.MAX_CODE), start, header, steps)
    ends_log, rerun_ends = points("ends", {code: {k: [(tag, "full")] for k in range(0, n + 1)}
                                           for code, tag in ((offset.MAX_CODE, "top"), (-offset.MAX_CODE, "bottom"))},
                                  ns_code, ns_servo)
    nominal_log = "\n".join(line for line in ends_log.splitlines() if not offset.of_samples(line, samples))
    _, nominal_ends, _ = offset.parse_log(nominal_log, 1, ["top", "bottom"], half, LOCK_MV * 1e-3, first=0)
    ends = (nominal_ends["top"][0] * 1e-3, nominal_ends["bottom"][0] * 1e-3)
    lsb = (ends[0] - ends[1]) / (2 * offset.MAX_CODE) * 1e3

    # raw trip points at both crossings, and at vcal (code 0) where calibration reads
    progress.phase("raw trip points")
    raw_log = run("raw", {k: sample(k, servo(k, 0, [("raw_full", "full"), ("raw_half", "half"), ("raw_vcal", "vcal")],
                                            at_vcal, vdd)) for k in samples}, ns_servo, options=POINT_OPTIONS)
    _, raw, _ = parse(raw_log, tags=["raw_full", "raw_half", "raw_vcal"])

    # the toggle each search should meet: the trip point at vcal at code 0 and at a code near the toggle
    # (the nominal LSB's guess), the toggle then from the line through the two
    progress.phase("trip points near each toggle")
    first = {k: place_code(raw["raw_vcal"][k - 1], lsb) for k in samples}
    wanted = {}
    for k, code in first.items():
        wanted.setdefault(code, {})[k] = [("place", "vcal")]
    seeds("place_stair", set(first.values()) | {c + d for c in first.values() for d in (-2, -1, 1, 2)
                                                if abs(c + d) <= offset.MAX_CODE}, start, header, steps)
    place_log, rerun_place = run.points("place", wanted, lambda k, code, pts: sample(k, servo(k, code, pts, at_vcal,
                                                                                             vdd)),
                                        ns_code, ns_servo, None, half)
    _, placed, _ = parse(place_log, tags=["place"])
    direction, toggle = {}, {}
    for k in samples:
        direction[k], toggle[k] = predicted_toggle(raw["raw_vcal"][k - 1], placed["place"][k - 1], first[k])

    # the search toward the predicted toggle
    progress.phase("search")
    reads = parse(run("search", {k: sample(k, calibration(k, direction[k], toggle[k], levels, vdd)) for k in samples},
                      ns_start, tmax=SEARCH_TMAX))[0]
    again = [k for k in samples if not offset.decided(reads.get((k, "on"), {}))]
    search_again("search", "on", levels["full"], again, lambda k: reads[(k, "on")], lambda k: abs(toggle[k]))
    found, flags = offset.replay(reads, n, "on")
    back = np.array([offset.search_step(reads[(k, "on")]) for k in samples])

    # a toggle met where the slots were short is read again in full slots
    short = [k for k in samples if not flags[k - 1]
             and abs((found[k - 1] if back[k - 1] > 0 else found[k - 1] - 1) - toggle[k]) > NEAR]
    if short:
        progress.phase(f"search again in full slots, {len(short)} samples")
        for k in short:
            del reads[(k, "on")]
        reads.update(parse(run("search_full", {k: sample(k, search(k, "on", levels["full"], int(back[k - 1]),
                                                                     min(offset.MAX_CODE, abs(int(found[k - 1]))
                                                                         + SEARCH_MARGIN), levels, vdd))
                                               for k in short}, ns_start, tmax=SEARCH_TMAX))[0])
        search_again("search_full", "on", levels["full"], [k for k in short if not offset.decided(reads[(k, "on")])],
                     lambda k: reads[(k, "on")], lambda k: abs(int(found[k - 1])))
        found, flags = offset.replay(reads, n, "on")
        back = np.array([offset.search_step(reads[(k, "on")]) for k in samples])

    # the far transmitter off: reads at 0 V, and the search again at 0 V where one differs
    progress.phase("reads with the far transmitter off")
    reads.update(parse(run("far_off", {k: sample(k, off_reads(k, int(found[k - 1]), levels, vdd)) for k in samples},
                           ns_start, tmax=SEARCH_TMAX))[0])
    rerun = [k for k in samples if any(reads[(k, "on")].get(c) != v for c, v in reads[(k, "off")].items())]
    search_again("search_off", "rerun", 0.0, rerun, lambda k: reads.get((k, "rerun"), reads[(k, "off")]),
                 lambda k: abs(int(found[k - 1])))
    off_found, off_differs = offset.far_end_off(reads, n, found)

    # residual at both crossings with the code found, and the trip point of the code before it
    progress.phase("residual")
    wanted = {}
    for k in samples:
        code = int(found[k - 1])
        wanted.setdefault(code, {}).setdefault(k, []).extend([("res_full", "full"), ("res_half", "half")])
        wanted.setdefault(code - int(back[k - 1]), {}).setdefault(k, []).append(("before", "full"))
    missing = set(wanted) - set(steps)
    if missing:
        seeds("residual_stair", missing, start, header, steps)
    res_log, rerun_res = points("residual", wanted, ns_code, ns_servo)
    _, trips, codes = parse(split(ends_log, samples) + "\n" + res_log,
                            tags=["res_full", "res_half", "before", "top", "bottom"])
    if not np.array_equal(codes["res_full"], found):
        raise RuntimeError("the residual run did not use the codes found")

    # the code found, used at the other end of 0-105 C
    progress.phase(f"residual at {other:g} C")
    drift_header = re.sub(r"^\.temp\s.*$", f".temp {other:g}", header, flags=re.M)
    start_drift, servo_drift = nominal("nominal_drift", drift_header)
    steps_drift = {}
    seeds("drift_stair", set(found.tolist()), start_drift, drift_header, steps_drift)
    wanted = {}
    for k in samples:
        wanted.setdefault(int(found[k - 1]), {})[k] = [("drift_full", "full"), ("drift_half", "half")]
    drift_log, rerun_drift = points("drift", wanted, seeded(steps_drift, start_drift, servo_drift),
                                    nodeset(servo_drift), drift_header)
    _, drifted, drift_codes = parse(drift_log, tags=["drift_full", "drift_half"])
    if not np.array_equal(drift_codes["drift_full"], found):
        raise RuntimeError("the drift run did not use the codes found")
    return {"raw": raw, "ramps": trips, "found": found, "flags": flags, "off_found": off_found,
            "off_differs": off_differs, "drift": drifted, "vcal": vcal, "again": len(again),
            "fallbacks": len(run.fallbacks),
            "points_rerun": rerun_ends + rerun_place + rerun_res + rerun_drift}


def beyond_range(text):
    """SAMPLE:MV[:DEVICE] of --beyond-range: (sample, device, shift in V)."""
    words = text.split(":")
    try:
        if len(words) not in (2, 3):
            raise ValueError
        return int(words[0]), (words[2] if len(words) == 3 else FORCED_DEVICE), float(words[1]) * 1e-3
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text}: give SAMPLE:MV or SAMPLE:MV:DEVICE") from None


def forced_shifts(items, body, n):
    """{sample: {device: V}} of --beyond-range, each device a transistor of cmp and each sample in the run."""
    names = {name: name for _, name, _ in offset.devices(body)}
    names.update({name.lower(): name for name in list(names)})
    forced = {}
    for k, device, value in items:
        if not 1 <= k <= n:
            raise ValueError(f"--beyond-range: sample {k} is not in 1..{n}")
        if device.lower() not in names:
            raise ValueError(f"--beyond-range: cmp has no transistor {device}")
        name = names[device.lower()]
        forced.setdefault(k, {})
        forced[k][name] = forced[k].get(name, 0.0) + value
    return forced


def main(argv=None):
    ap = argparse.ArgumentParser(description="comparator offset bench",
                                 epilog="--beyond-range, --vdd-tx and --vdd-rx are for runs by hand, and the output "
                                        "then says that it is not the sign-off's run.")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--out", help="run folder (by hand; default build/run/offset-CORNER)")
    ap.add_argument("--analyse-only", action="store_true", help="by hand: measure the logs of the last run")
    ap.add_argument("--beyond-range", type=beyond_range, action="append", default=[], metavar="SAMPLE:MV",
                    help=f"by hand: add MV to the delvtrand of {FORCED_DEVICE} (or SAMPLE:MV:DEVICE) of a sample, "
                         "to push it beyond the trim range; never in the sign-off's run")
    ap.add_argument("--wscale", type=float, help="by hand: the wire-load multiple instead of the corner's (2: doubled)")
    ap.add_argument("--vdd-tx", type=supply, metavar="V",
                    help="by hand: crossing levels from a far transmitter on its own supply V; never in the "
                         "sign-off's run")
    ap.add_argument("--vdd-rx", type=supply, metavar="V",
                    help="by hand: the comparator and bias_rx on supply V, the corner's process and temperature "
                         "kept; never in the sign-off's run")
    args = ap.parse_args(argv)
    if args.samples < 2:
        ap.error("--samples: the raw offset sigma needs two samples or more")
    if os.environ.get("SIGNOFF_DIR"):
        if args.wscale:
            ap.error("--wscale is for runs by hand")
        folder = Path(os.environ["SIGNOFF_DIR"]) / "offset_run"
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        rfac = float(os.environ.get("SIGNOFF_RFAC", "1"))
    else:
        tag = f"-wscale{args.wscale:g}" if args.wscale else ""
        folder = Path(args.out) if args.out else ROOT / "build" / "run" / f"offset-{args.corner}{tag}"
        corner = spicerun.corners()[args.corner]
        header = spicerun.header(args.corner, {"wscale": args.wscale} if args.wscale else None)
        vdd, temp = float(corner["vdd"]), float(corner["temp"])
        rfac = float(corner.get("params", {}).get("rfac", 1))
    if not re.search(r"^\.temp\s", header, re.M):
        print("offset: the header has no .temp line", file=sys.stderr)
        return 1
    vdd_tx = vdd if args.vdd_tx is None else args.vdd_tx
    if args.vdd_rx is not None:
        try:
            header = header_at(header, args.vdd_rx)
        except ValueError as err:
            print(f"offset: --vdd-rx: {err}", file=sys.stderr)
            return 1
        vdd = args.vdd_rx
    other = max(TEMP_ENDS, key=lambda t: abs(t - temp))
    levels = crossing_levels(vdd_tx, rfac)
    cells = cells_text()
    _, body = offset.subckt(cells, "cmp")
    n = args.samples
    try:
        forced = forced_shifts(args.beyond_range, body, n)
    except ValueError as err:
        print(f"offset: {err}", file=sys.stderr)
        return 1
    progress.start("offset", progress.corner_tag(args.corner, args.wscale, args.vdd_tx, args.vdd_rx))
    if not args.analyse_only and folder.exists():
        shutil.rmtree(folder)
    runner = Runner(folder, header, cells, args.analyse_only)
    t0 = os.times()
    try:
        m = measure(runner, body, n, levels, vdd, other, header, forced)
        raw, ramps, found, flags = m["raw"], m["ramps"], m["found"], m["flags"]
        drifted = np.concatenate([m["drift"]["drift_full"], m["drift"]["drift_half"]])
        fig = offset.figures(raw["raw_full"], raw["raw_half"], ramps, found, flags, drifted)
    except (RuntimeError, ValueError, OSError) as err:
        print(f"offset: {err}", file=sys.stderr)
        return 1
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    print("offset: ngspice CPU s by run: " + ", ".join(f"{name} {value:.1f}" for name, value in runner.cpu.items()),
          file=sys.stderr)

    res = {
        "samples": n,
        "seed_first": 1,
        "seed_last": n,
        "mismatch_sigma_2fin_mv": offset.SIGMA_2FIN * 1e3,
        **({"vdd_tx_v": args.vdd_tx} if args.vdd_tx is not None else {}),
        **({"vdd_rx_v": args.vdd_rx} if args.vdd_rx is not None else {}),
        "cm_full_crossing_v": levels["full"],
        "cm_half_crossing_v": levels["half"],
        "vcal_v": m["vcal"],
        **{key: fig[key] for key in ("raw_offset_mv", "raw_offset_mean_mv", "raw_offset_sigma_mv",
                                     "residual_offset_mv", "residual_full_mv", "residual_half_mv", "trim_range_mv",
                                     "trim_lsb_mean_mv", "dac_step_error_mv", "dac_step_max_mv", "cal_flagged",
                                     "cal_code_max")},
        "cal_searches_rerun": m["again"],
        "transients_rerun": m["fallbacks"],
        "servo_points_rerun": m["points_rerun"],
        "cal_far_tx_off_code_diff": int(np.max(np.abs(m["off_found"] - found))),
        "cal_far_tx_off_reads_differ": m["off_differs"],
        "drift_temp_c": other,
        "residual_drift_mv": fig["residual_drift_mv"],
        "sim_cpu_s": cpu,
        "trim_range_sigma": fig["trim_range_sigma"],
        "beyond_range_forced": len(forced),
    }
    print(f"offset: mismatch delvtrand ~ N(0, 12 mV * sqrt(2 / fins)), fins = nfin * nf * m, on every "
          f"transistor of cmp; sample k from numpy default_rng(k), k = 1..{n}, in the cell's device order")
    if args.vdd_tx is not None or args.vdd_rx is not None:
        print(f"offset: NOT THE SIGN-OFF'S RUN: dies on separate supplies, crossing levels from a transmitter at "
              f"{vdd_tx:g} V, comparator and bias_rx at {vdd:g} V "
              f"(process and temperature of {args.corner})")
    for k, shifts in sorted(forced.items()):
        print(f"offset: NOT THE SIGN-OFF'S RUN: sample {k} forced beyond the trim range, delvtrand "
              + ", ".join(f"{name} {value * 1e3:+g} mV" for name, value in shifts.items()) + " over its draw")
    for k in np.flatnonzero(flags) + 1:
        print(f"offset: sample {k} ran to the end of the range (flagged), code {found[k - 1]:+d}: raw "
              f"{raw['raw_full'][k - 1]:+.3f} mV; residual at the end code {ramps['res_full'][k - 1]:+.3f} mV full, "
              f"{ramps['res_half'][k - 1]:+.3f} mV half; at {other:g} C {m['drift']['drift_full'][k - 1]:+.3f} / "
              f"{m['drift']['drift_half'][k - 1]:+.3f} mV")
    for key, v in res.items():
        print(f"{key} = {v:.6g}" if isinstance(v, float) else f"{key} = {v}")
    return 0


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
