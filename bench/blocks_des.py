# ======================================================================================================
# blocks_des.py: des's 1:2 latch window by bisection
# ======================================================================================================
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import measure as wm  # noqa: E402
from blocks_common import UI, WIRE, WRITE, deck, nodeset_of, ran_to, read_waves  # noqa: E402

# ---- setup and hold at ck6g4r -----------------------------------------------------------------------
# One run bisects the setup and hold edges on a 0.5 ps grid. It pauses after each step (stop when), reads the
# latches and places the next step's rdat moves by an alter of the source's pwl before it resumes (doc/notes/195).
DES_RCK_START = 47.5e-12
DES_RST_END = 10e-12
DES_LO = -9e-12               # x (a trial's data move less its edge) of grid index 0
DES_STEP = 0.5e-12            # the grid (the figures' resolution)
DES_SPAN = 32                 # brackets start at index -1 and 31 (-9.5 and +6.5 ps, neither run), and 32 = 2^5
                              # closes each in DES_STEPS halvings
DES_STEPS = 5
DES_READ = 30e-12             # each latch read this long after its edge
DES_DUMMY = 39e-12            # a period's extra move (a1 opaque, b1 open), so that rdat moves about every UI
                              # as in the lane
DES_EDGE = 6e-12              # rdat ramp
DES_RUN_STOP = 5e-9           # never reached, as the run ends at its last pause after the last read (~3.2 ns)
# the lane deck's tolerances, 44 against 54 CPU s at ss_hot with the same figures (one trial inside the window
# read the other way)
DES_OPTIONS = "klu method=gear maxord=2 reltol=3e-2 abstol=1e-6 vntol=1e-3 rshunt=1e10"


def des_body():
    """des on its div and sdly, clocked as in the receiver (ideal rck pulses, 18 ps at half swing, every UI).
    rdat (source vd) is held low until the run places its moves."""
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
    at DES_LO, rdat rising). A unit's four trials are the four kinds (rising or falling edge, rdat rising or
    falling), as one x of the grid before (doc/notes/103, 105)."""
    return [[(0, "both")]] + [[(2 * s - 1, "setup"), (2 * s, "hold")] for s in range(1, DES_STEPS)]


def des_control(vdd):
    """The run's control lines. Each ck6g4r period holds two trials, rdat moving near the rising edge for latch a1
    (open on ck low) and near the falling edge for latch b1 (open on ck high). Times of period j: ck6g4r rises at
    r0 + 2 UI (j + 1) and falls at f0 + 2 UI (j + 1), r0 and f0 its first rise and fall (measured at the first
    pauses). Echoes `des_edges r0 f0`, one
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
    # Its operating point (rdat low, as the run starts) is the run's nodeset, because KLU alone failed it at ss_cold.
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
