# ======================================================================================================
# offset.py: comparator mismatch, calibration search and offset figures
# ======================================================================================================
"""Measurement code of the comparator offset bench (bench/offset.py).

Functions raise ValueError where an input allows no decision, and never return a default.
"""
import math
import re

import numpy as np

SIGMA_2FIN = 12e-3
MAX_CODE = 63
TIMEOUT_STEPS = 80
SETTLED_READS = 3

DEVICE = re.compile(r"^\s*([Nn]\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+([np]mos_\w+)\b(.*)$")
PARAM = re.compile(r"(\w+)\s*=\s*([^\s]+)")


# ---- mismatch ---------------------------------------------------------------------------------------

def sigma_vt(fins):
    """Threshold sigma (V) of a device of this many fins."""
    if not fins > 0:
        raise ValueError(f"fins must be positive, got {fins}")
    return SIGMA_2FIN * math.sqrt(2.0 / fins)


def subckt(text, name):
    """(.subckt line, body lines) of one subcircuit of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = None
    for i, line in enumerate(joined):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return joined[start], joined[start + 1:i]
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def devices(body):
    """(line index, name, fins) of every transistor of a subcircuit body, in order."""
    found = []
    for i, line in enumerate(body):
        m = DEVICE.match(line)
        if not m:
            continue
        params = {k.lower(): v for k, v in PARAM.findall(m.group(3))}
        if "delvtrand" in params:
            raise ValueError(f"{m.group(1)} already carries delvtrand")
        try:
            fins = float(params.get("nfin", "1")) * float(params.get("nf", "1")) * float(params.get("m", "1"))
        except ValueError as err:
            raise ValueError(f"{m.group(1)}: nfin, nf and m must be numbers") from err
        found.append((i, m.group(1), fins))
    if not found:
        raise ValueError("the subcircuit has no transistor")
    return found


def draw(body, seed):
    """{device name: delvtrand (V)} of one sample."""
    devs = devices(body)
    z = np.random.default_rng(seed).standard_normal(len(devs))
    return {name: float(sigma_vt(fins) * zk) for (_, name, fins), zk in zip(devs, z)}


def mismatched(text, name, new_name, seed):
    """The subcircuit `name` of a netlist renamed `new_name`, with a seed's delvtrand on every transistor."""
    head, body = subckt(text, name)
    shift = draw(body, seed)
    lines = list(body)
    for i, dev, _ in devices(body):
        lines[i] = f"{lines[i].rstrip()} delvtrand={shift[dev]:.6e}"
    words = head.split()
    words[1] = new_name
    return "\n".join([" ".join(words)] + lines + [f".ends {new_name}"]) + "\n"


def defined(text):
    """Names (lower case) of the subcircuits a netlist defines."""
    return {line.split()[1].lower() for line in text.splitlines()
            if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"}


def mismatched_tree(text, name, new_name, seed):
    """As mismatched, and every instance of a subcircuit inside it a mismatched copy of its own, to any depth:
    the k-th instance (k = 0, 1, ... in the body's order) of a cell the netlist defines becomes
    NEW_NAME__INSTANCE, drawn with seed * 100 + k + 1. Returns the text of every copy, the innermost first."""
    cells = defined(text)
    head, body = subckt(text, name)
    out, lines, k = [], list(body), 0
    for i, line in enumerate(body):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if "=" in line:
            raise ValueError(f"{name}: instance {words[0]} has parameters, which a mismatched copy does not take")
        if words[-1].lower() not in cells:
            raise ValueError(f"{name}: instance {words[0]} of {words[-1]}, which the netlist does not define")
        if k >= 99:
            raise ValueError(f"{name}: more than 99 subcircuit instances")
        inner = f"{new_name}__{words[0].lower()}"
        out.append(mismatched_tree(text, words[-1], inner, seed * 100 + k + 1))
        lines[i] = " ".join(words[:-1] + [inner])
        k += 1
    if not any(DEVICE.match(line) for line in lines):
        words = head.split()
        return "".join(out) + "\n".join([" ".join([words[0], new_name] + words[2:])] + lines + [f".ends {new_name}"]) + "\n"
    joined = "\n".join([head] + lines + [f".ends {name}"])
    return "".join(out) + mismatched(joined, name, new_name, seed)


# ---- trim code --------------------------------------------------------------------------------------

def code_lines(code):
    """(trim0..trim5, sgn) logic levels (0/1) of a signed code."""
    if int(code) != code or abs(code) > MAX_CODE:
        raise ValueError(f"code must be an integer within +-{MAX_CODE}, got {code}")
    n = abs(int(code))
    return tuple((n >> k) & 1 for k in range(6)) + (1 if code < 0 else 0,)


# ---- calibration ------------------------------------------------------------------------------------

def calibrate(read, start=0):
    """The calibration search on one comparator; read(code) is its output (True = high) with cal asserted.

    Direction from three settled reads at the start code (majority), then one code a step toward the other
    side; a read that differs from the start's level is read again and the search stops at the first toggle
    seen twice. The code kept is the low side of the toggle in either direction (the first low read going up,
    the last low read going down), so a shift of the trip point by less than an LSB moves it by at most one
    code. Returns (code, flagged): flagged when the end of the range (or the step limit) comes first, the code
    then held at that end.
    """
    reads = [bool(read(start)) for _ in range(SETTLED_READS)]
    level = sum(reads) * 2 > SETTLED_READS
    step = 1 if level else -1
    code = start
    for _ in range(TIMEOUT_STEPS):
        if abs(code + step) > MAX_CODE:
            return code, True
        code += step
        if bool(read(code)) != level and bool(read(code)) != level:
            return (code if level else code - step), False
    return code, True


# ---- figures ----------------------------------------------------------------------------------------

def finite(values, name="values"):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a missing or non-finite value")
    return values


def worst_abs(values):
    """(signed value of the largest magnitude, its index)."""
    values = finite(values).ravel()
    k = int(np.argmax(np.abs(values)))
    return float(values[k]), k


def trim_range(raw, top, bottom):
    """Per sample, the smaller signed end of the trim (mV): min(top - raw, raw - bottom), with top and bottom
    the trip points at +63 and -63; an end that moves the wrong way counts negative."""
    raw, top, bottom = (finite(x, n) for x, n in ((raw, "raw"), (top, "top"), (bottom, "bottom")))
    if not raw.shape == top.shape == bottom.shape:
        raise ValueError("raw, top and bottom must have one shape")
    return np.minimum(top - raw, raw - bottom)


def lsb(top, bottom):
    """Per sample, the end-point LSB (mV): (trip(+63) - trip(-63)) / 126."""
    top, bottom = finite(top, "top"), finite(bottom, "bottom")
    step = (top - bottom) / (2 * MAX_CODE)
    if not np.all(step > 0):
        raise ValueError("a sample's trim does not move its trip point upward")
    return step


def last_step(found, at_found, before):
    """Per sample, the size (mV) of the step into the code found, from the code before it on the search path
    (one code nearer zero); nan where the code found is 0."""
    found = np.asarray(found)
    at_found, before = finite(at_found, "at_found"), finite(before, "before")
    if not found.shape == at_found.shape == before.shape:
        raise ValueError("found, at_found and before must have one shape")
    step = np.where(found > 0, at_found - before, before - at_found)
    return np.where(found == 0, np.nan, step)


def flagged_ends(found, flags):
    """The codes of the flagged samples, each checked to be an end of the range (the search kept it)."""
    found, flags = np.asarray(found), np.asarray(flags, dtype=bool)
    if found.shape != flags.shape:
        raise ValueError("found and flags must have one shape")
    if np.any(np.abs(found[flags]) != MAX_CODE):
        raise ValueError(f"a flagged sample holds a code short of +-{MAX_CODE}")
    return found[flags]


def off_codes(found):
    """Codes read with the far transmitter off besides the start code: either side of the toggle (the code
    found and the one below it), those within the range and not 0. A sample flagged at -63 has no code below
    its own, so it is read at -63 alone."""
    return [code for code in (found - 1, found) if code != 0 and abs(code) <= MAX_CODE]


def figures(raw_full, raw_half, ramps, found, flags, drifted):
    """The offset figures (mV) of a run: raw_full, raw_half per sample; ramps {tag: per sample} with res_full,
    res_half, before, top, bottom; found and flags of the search; drifted the two drift ramps' trip points.

    A flagged sample (its code an end of the range) is measured like any other at its end code: its residual
    enters residual_* as it is, so the worst picks it; its trim range, LSB and the step into the end code (from
    the code before it) are those of its DAC; its drift is its residual at the other temperature at the end code.
    """
    flagged_ends(found, flags)
    residual = np.concatenate([ramps["res_full"], ramps["res_half"]])
    ends = trim_range(raw_full, ramps["top"], ramps["bottom"])
    step_lsb = lsb(ramps["top"], ramps["bottom"])
    step = last_step(found, ramps["res_full"], ramps["before"])
    step_error = np.abs(step - step_lsb)
    if not np.any(np.isfinite(step)):
        raise ValueError("every code found is 0: no step into a code found was measured")
    sigma = float(np.std(raw_full))
    if not sigma > 0:
        raise ValueError("the raw offsets have no spread; trim_range_sigma needs two samples or more")
    return {
        "raw_offset_mv": abs(worst_abs(np.concatenate([raw_full, raw_half]))[0]),
        "raw_offset_mean_mv": float(np.mean(raw_full)),
        "raw_offset_sigma_mv": sigma,
        "residual_offset_mv": abs(worst_abs(residual)[0]),
        "residual_full_mv": abs(worst_abs(ramps["res_full"])[0]),
        "residual_half_mv": abs(worst_abs(ramps["res_half"])[0]),
        "trim_range_mv": float(np.min(ends)),
        "trim_range_sigma": float(np.min(ends)) / sigma,
        "trim_lsb_mean_mv": float(np.mean(step_lsb)),
        "dac_step_error_mv": float(np.nanmax(step_error)),
        "dac_step_max_mv": float(np.nanmax(np.abs(step))),
        "cal_flagged": int(np.sum(flags)),
        "cal_code_max": int(np.max(np.abs(found))),
        "residual_drift_mv": abs(worst_abs(drifted)[0]),
    }


# ---- ngspice output ---------------------------------------------------------------------------------

READ = re.compile(r"^read (\d+) (on|off|rerun) (\S+) (\S+)\s*$", re.M)
TRIP = re.compile(r"^trip (\d+) (\w+) (\S+) (\S+) (\S+)\s*$", re.M)
RAMP = re.compile(r"^ramp (\d+) (\w+) (\S+) (\S+) (\S+)\s*$", re.M)
RAMP_SPREAD_MV = 20.0


def parse_log(log, samples, tags, half, lock, ramps=(), first=1):
    """The bench's lines of an ngspice log: `read k state code level`, `trip k tag mv out code` (a servo
    operating point) and `ramp k tag up_mv down_mv code` (dif ramped up and down through the trip point).

    Returns reads {(k, state): {code: level}} and, per tag of tags and ramps, trip points and codes (arrays over
    samples first..first + samples - 1). A ramp's trip point is the mean of its two crossings. Raises where a tag
    lacks a sample, a value is garbled, out sits more than lock (V) from half, or a ramp's down crossing comes
    before its up crossing or more than RAMP_SPREAD_MV below it."""
    reads = {}
    trips = {tag: np.full(samples, np.nan) for tag in list(tags) + list(ramps)}
    codes = {tag: np.full(samples, np.nan) for tag in trips}

    def index(k):
        if not first <= int(k) < first + samples:
            raise ValueError(f"sample {k} outside {first}..{first + samples - 1}")
        return int(k) - first
    try:
        for k, state, code, level in READ.findall(log):
            reads.setdefault((int(k), state), {})[int(round(float(code)))] = bool(int(round(float(level))))
        for k, tag, mv, out, code in TRIP.findall(log):
            if tag not in tags:
                continue
            if abs(float(out) - half) > lock:
                raise ValueError(f"sample {k} {tag}: out = {float(out):.4f} V, the servo is not locked")
            trips[tag][index(k)], codes[tag][index(k)] = float(mv), float(code)
        for k, tag, up, down, code in RAMP.findall(log):
            if tag not in ramps:
                continue
            spread = float(up) - float(down)
            if not 0 <= spread <= RAMP_SPREAD_MV:
                raise ValueError(f"sample {k} {tag}: up {float(up):.3f} mV, down {float(down):.3f} mV")
            trips[tag][index(k)], codes[tag][index(k)] = (float(up) + float(down)) / 2, float(code)
    except ValueError as err:
        raise ValueError(f"garbled bench line: {err}") from err
    for tag in trips:
        finite(trips[tag], f"trip {tag}")
    return reads, trips, codes


def missing(log, samples, ramps, first=1):
    """Samples (first..) that lack a ramp line of a tag, or whose line holds a value that is not a number (a
    ramp whose window did not hold both crossings prints an empty field)."""
    seen = set()
    for k, tag, up, down, _ in RAMP.findall(log):
        try:
            values = float(up), float(down)
        except ValueError:
            continue
        if tag in ramps and all(math.isfinite(v) for v in values):
            seen.add((int(k), tag))
    return [k for k in range(first, first + samples) if any((k, tag) not in seen for tag in ramps)]


def of_samples(line, keys):
    """True where a log line is a read, trip or ramp line of one of these samples."""
    words = line.split()
    return len(words) > 1 and words[0] in ("read", "trip", "ramp") and words[1].isdigit() and int(words[1]) in keys


def decided(table):
    """True where the search can finish (a toggle or the end of the range) on these reads alone."""
    try:
        calibrate(lambda code: table[code])
    except KeyError:
        return False
    return True


def search_step(table):
    """The search's direction (+1 or -1) from its reads at the start code."""
    if 0 not in table:
        raise ValueError("no read at the start code")
    return 1 if table[0] else -1


def replay(reads, samples, state):
    """Codes and flags of calibrate() on each sample's recorded reads; a code the deck did not read raises."""
    found, flags = np.zeros(samples, dtype=int), np.zeros(samples, dtype=bool)
    for k in range(1, samples + 1):
        table = reads.get((k, state))
        if not table:
            raise ValueError(f"sample {k}: no calibration reads ({state})")

        def read(code, table=table, k=k):
            if code not in table:
                raise ValueError(f"sample {k}: the search needs code {code}, which the deck did not read")
            return table[code]
        found[k - 1], flags[k - 1] = calibrate(read)
    return found, flags


def far_end_off(reads, samples, found):
    """(codes found with the far transmitter off, samples whose reads at 0 V differ from those with it on).

    Reads with the pads at 0 V (state `off`) at the start code and either side of the toggle (the code found
    and the one below it): where they agree
    with the search's (state `on`), the search at 0 V takes the same path, the trim moving the trip point
    monotonically, and finds the same code; elsewhere the bench reran the search (state `rerun`)."""
    off_found, differ = np.array(found, dtype=int), 0
    if off_found.shape != (samples,):
        raise ValueError("found must hold one code a sample")
    for k in range(1, samples + 1):
        on, off = reads.get((k, "on")), reads.get((k, "off"))
        if not on or not off or not 2 <= len(off) <= 3:
            raise ValueError(f"sample {k}: calibration reads missing")
        if any(on.get(code) != level for code, level in off.items()):
            differ += 1
            table = reads.get((k, "rerun"))
            if not table:
                raise ValueError(f"sample {k}: the reads at 0 V differ and the search was not rerun")

            def read(code, table=table, k=k):
                if code not in table:
                    raise ValueError(f"sample {k}: the search at 0 V needs code {code}, which was not read")
                return table[code]
            off_found[k - 1], _ = calibrate(read)
    return off_found, differ
