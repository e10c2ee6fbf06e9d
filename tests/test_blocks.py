# ======================================================================================================
# test_blocks.py: the model's block measurement code (bench/blocks*.py)
# ======================================================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blocks  # noqa: E402
import blocks_cmp  # noqa: E402
import blocks_common  # noqa: E402
import blocks_des  # noqa: E402
import blocks_drv  # noqa: E402
import blocks_rx_back  # noqa: E402

UI = blocks_common.UI
VDD = 0.7
HALF = VDD / 2


def ramp_wave(t, t0, dt, a, b):
    return a + (b - a) * np.clip((t - t0) / dt, 0, 1)


# ---- levels, termination ----

def test_levels_tt_and_ss_hot():
    lv = blocks_common.levels(0.7, 1.0)
    assert lv["rs"] == pytest.approx(0.229)
    assert lv["vh"] - lv["vl"] == pytest.approx(0.150)
    assert lv["full"] == pytest.approx(0.254)
    lv = blocks_common.levels(0.665, 0.85)
    assert lv["vh"] - lv["vl"] == pytest.approx(0.1275)
    assert lv["half"] == pytest.approx(0.32 * 0.665 + 0.005 - 0.0425)


TERM = """.subckt term vdd vss ra rb rc rs
Rta ra rs {50*rfac}
Rtb rb rs {50*rfac}
Rtc rc rs {50*rfac}
Rtcm rs  rcm {4*rfac}
Ctcm rcm vss {10p*cfac}
Cw_rs  rs  0 {0.15f*wscale*cfac}
.ends term
"""


def test_term_values_scale_with_the_corner():
    v = blocks_drv.term_values(TERM, 0.85, 1.1)
    assert v["r"] == pytest.approx(42.5)
    assert v["rt"] == pytest.approx(3.4)
    assert v["ct"] == pytest.approx(11e-12)


def test_term_values_unequal_star_raises():
    with pytest.raises(RuntimeError):
        blocks_drv.term_values(TERM.replace("Rtb rb rs {50*rfac}", "Rtb rb rs {40*rfac}"), 1, 1)
    with pytest.raises(RuntimeError):
        blocks_drv.term_values(TERM.replace("Ctcm rcm vss {10p*cfac}\n", ""), 1, 1)


# ---- comparator trips ----

def test_parse_trips_reads_each_tag():
    log = "trip full 0.00113 0.3499\nother\ntrip code-63 -0.0718 0.3571\n"
    got = blocks_cmp.parse_trips(log, VDD, ["full", "code-63"])
    assert got == {"full": pytest.approx(0.00113), "code-63": pytest.approx(-0.0718)}


def test_parse_trips_unlocked_missing_or_twice_raises():
    with pytest.raises(RuntimeError, match="did not lock"):
        blocks_cmp.parse_trips("trip full 0.001 0.69\n", VDD, ["full"])
    with pytest.raises(RuntimeError, match="missing"):
        blocks_cmp.parse_trips("trip full 0.001 0.35\n", VDD, ["full", "half"])
    with pytest.raises(RuntimeError, match="twice"):
        blocks_cmp.parse_trips("trip full 0.001 0.35\ntrip full 0.002 0.35\n", VDD, ["full"])


def test_parse_ids_reads_each_device_and_refuses_gaps():
    log = "ids pos Nu1a -8.1e-06\nids pos Nl1 9.7e-05\nids zero Nu1a -1e-12\nids zero Nl1 9.6e-05\n"
    got = blocks_cmp.parse_ids(log, ["pos", "zero"], ["Nu1a", "Nl1"])
    assert got["pos"]["Nu1a"] == pytest.approx(-8.1e-6) and got["zero"]["Nl1"] == pytest.approx(9.6e-5)
    with pytest.raises(RuntimeError, match="missing"):
        blocks_cmp.parse_ids(log, ["neg"], ["Nu1a"])
    with pytest.raises(RuntimeError, match="twice"):
        blocks_cmp.parse_ids(log + "ids pos Nl1 1e-5\n", ["pos"], ["Nl1"])
    with pytest.raises(RuntimeError, match="missing"):
        blocks_cmp.parse_ids(log.replace("ids zero Nl1 9.6e-05", "ids zero Nl1 nan?"), ["zero"], ["Nl1"])


def test_node_value_missing_raises():
    assert blocks_common.node_value("vcal = 2.166e-01\nx = 1\n", "vcal") == pytest.approx(0.2166)
    with pytest.raises(RuntimeError):
        blocks_common.node_value("x = 1\n", "vcal")


def test_switched_devices_and_on_fractions():
    """A unit path (off at code 0), a steering device used at positive codes only, the pair (on at every code)
    and a decoder gate (no current): the first two are switched; the steering device is on in proportion to
    the units it carries at positive codes and counts 0 on the negative side."""
    ends = {"zero": {"Nu": 1e-12, "Nsg": 0.0, "N1": 9e-5, "Nd": 0.0},
            "pos": {"Nu": -8e-6, "Nsg": -6.3e-5, "N1": 8e-5, "Nd": 1e-13},
            "neg": {"Nu": -7.9e-6, "Nsg": 0.0, "N1": 1e-4, "Nd": 0.0}}
    names = ["Nu", "Nsg", "N1", "Nd"]
    assert blocks_cmp.switched_devices(ends, names) == ["Nu", "Nsg"]
    codes = {f"code{c}": {"Nu": -8e-6 if abs(c) >= 8 else 0.0, "Nsg": -1e-6 * max(c, 0)}
             for c in range(-63, 64)}
    on = blocks_cmp.on_fractions(codes, ends, ["Nu", "Nsg"])
    assert on["Nu"][63 + 7] == 0.0 and on["Nu"][63 + 8] == pytest.approx(1.0)
    assert on["Nu"][63 - 8] == pytest.approx(8 / 7.9) and on["Nu"][63 - 7] == 0.0
    assert on["Nsg"][63 + 21] == pytest.approx(21 / 63) and on["Nsg"][63 - 30] == 0.0


CELL = """.subckt cmp vdd vss inp inn cal vcal trim0 trim1 trim2 trim3 trim4 trim5 sgn bias out
N1 d1 ip s vdd pmos_slvt nfin=16
Nu ts t1b u1d vdd pmos_slvt nfin=1 m=8
Nd e0b trim0 vss vss nmos_rvt nfin=1
.ends cmp
.subckt bias_rx vdd vss iin cbias dbias vcal
R1 iin vss 1k
.ends bias_rx
"""


class FakeRun:
    """Stands for blocks_common.Runner: reads each deck's control lines and answers as a linear comparator would:
    trip = 1 mV + 0.02 (cm - 0.25) + code x 1 mV x (1 + cm - 0.25) + dv(N1) + 0.5 sign(code) dv(Nu) where
    |code| >= 8 (Nu on, 8 uA), vcal 0.2 V."""

    def __init__(self, folder):
        self.folder = folder

    def __call__(self, name, text, extra=None):
        import re
        (self.folder / name).mkdir(parents=True, exist_ok=True)
        lines = text.split(".control")[1].splitlines()
        code_bits, cm, dv, out = [0] * 7, 0.25, {"N1": 0.0, "Nu": 0.0, "Nd": 0.0}, []
        for line in lines:
            m = re.match(r"alter v(t\d|sg) dc = (\S+)", line)
            if m:
                code_bits[blocks_cmp.LINES.index(m.group(1))] = round(float(m.group(2)) / VDD)
            m = re.match(r"alter vcm dc = (\S+)", line)
            if m:
                cm = float(m.group(1))
            m = re.match(r"alter @n\.xc\.(\w+)\[delvtrand\] = (\S+)", line)
            if m:
                dv[{"n1": "N1", "nu": "Nu", "nd": "Nd"}[m.group(1)]] = float(m.group(2))
            n = sum(b << k for k, b in enumerate(code_bits[:6])) * (-1 if code_bits[6] else 1)
            on = abs(n) >= 8
            m = re.match(r'echo "trip (\S+) ', line)
            if m:
                trip = 1e-3 + 0.02 * (cm - 0.25) + n * 1e-3 * (1 + cm - 0.25) + dv["N1"] \
                    + (0.5 * np.sign(n) * dv["Nu"] if on else 0.0)
                out.append(f"trip {m.group(1)} {trip:.9e} {HALF}")
            m = re.match(r'echo "ids (\S+) (\S+) ', line)
            if m:
                cur = {"N1": 9e-5, "Nu": -8e-6 if on else -1e-13, "Nd": 0.0}[m.group(2)]
                out.append(f"ids {m.group(1)} {m.group(2)} {cur:.6e}")
            m = re.search(r"print all > (\S+)", line)
            if m:
                (self.folder / name / m.group(1)).write_text(
                    "\n".join(f"n{k} = 0.1" for k in range(60)) + "\nvcal = 0.2\n")
        return "\n".join(out) + "\n"


def test_cmp_trip_known_answer(tmp_path):
    lv = {"full": 0.25, "half": 0.175}
    got = blocks_cmp.cmp_trip(FakeRun(tmp_path), CELL, lv, VDD)
    assert got["devices"] == ["N1", "Nu", "Nd"] and got["v_cal"] == pytest.approx(0.2)
    assert got["switched"] == ["Nu"]
    on = np.array(got["on"][0])
    assert np.all(on[np.abs(np.arange(-63, 64)) >= 8] == pytest.approx(1.0))
    assert np.all(np.abs(on[np.abs(np.arange(-63, 64)) < 8]) < 1e-6)
    assert got["trip"] == pytest.approx(1e-3) and got["trip_half"] == pytest.approx(1e-3 - 0.02 * 0.075)
    assert got["trip_cal"] == pytest.approx(1e-3 - 0.02 * 0.05)
    assert got["trip_at"]["cal"]["pos"] - got["trip_at"]["cal"]["zero"] == pytest.approx(63e-3 * 0.95)
    assert got["transfer"][63 + 10] == pytest.approx(10e-3)
    assert got["sens_at"]["half"]["zero"] == pytest.approx([1.0, 0.0, 0.0], abs=1e-6)
    assert got["sens_at"]["full"]["pos"] == pytest.approx([1.0, 0.5, 0.0], abs=1e-6)
    assert got["sens_at"]["cal"]["neg"] == pytest.approx([1.0, -0.5, 0.0], abs=1e-6)
    assert got["sensitivity"] == got["sens_at"]["full"]["zero"]


# a trim decoder (inverter, nand2 with its stack node), one unit path switched by e0b onto ts, the sign steering
# onto d1 / d2 and the pair: the shape of spice/cmp.sp
LOGIC_CELL = """.subckt cmp vdd vss inp inn cal vcal trim0 trim1 trim2 trim3 trim4 trim5 sgn bias out
Nen e0b trim0 vss vss nmos_rvt nfin=1
Nep e0b trim0 vdd vdd pmos_rvt nfin=1
Nsn sgnn sgn vss vss nmos_rvt nfin=1
Nsp sgnn sgn vdd vdd pmos_rvt nfin=1
Nn1 t6b trim5 x1 vss nmos_rvt nfin=1
Nn2 x1 trim4 vss vss nmos_rvt nfin=1
Np1 t6b trim5 vdd vdd pmos_rvt nfin=1
Np2 t6b trim4 vdd vdd pmos_rvt nfin=1
Nua vdd bias ua vdd pmos_slvt nfin=1
Nub ua bias ub vdd pmos_slvt nfin=1
Nus ts e0b ub vdd pmos_slvt nfin=1
Nsg1 d1 sgn ts vdd pmos_slvt nfin=6
Nsg2 d2 sgnn ts vdd pmos_slvt nfin=6
N1 d1 inp s vdd pmos_slvt nfin=16
N2 d2 inn s vdd pmos_slvt nfin=16
Nl1 d1 d1 vss vss nmos_slvt nfin=16
Nl2 d2 d2 vss vss nmos_slvt nfin=16
.ends cmp
"""


def test_logic_levels_known_answer_and_both_rails_raise():
    ports, devs = blocks_cmp.cmp_graph(LOGIC_CELL)
    assert ports[:4] == ["vdd", "vss", "inp", "inn"] and len(devs) == 17
    lv = blocks_cmp.code_logic(devs, 1)                     # trim0 = 1: e0b low; trim4 = trim5 = 0: t6b high
    assert lv["e0b"] == 0 and lv["t6b"] == 1 and lv["sgnn"] == 1 and "x1" not in lv and "ub" not in lv
    lv = blocks_cmp.code_logic(devs, -48)                   # trim4 = trim5 = 1, sgn = 1
    assert lv["t6b"] == 0 and lv["x1"] == 0 and lv["e0b"] == 1 and lv["sgnn"] == 0
    lv = blocks_cmp.code_logic(devs, 16)                    # trim4 = 1 only: x1 at vss, t6b at vdd
    assert lv["x1"] == 0 and lv["t6b"] == 1
    short = [("Nx", "n", "vdd", "trim0", "vss")]
    with pytest.raises(ValueError):
        blocks_cmp.logic_levels(short, {"trim0": 1})


def test_logic_devices_are_the_decoder_only():
    ports, devs = blocks_cmp.cmp_graph(LOGIC_CELL)
    assert blocks_cmp.logic_devices(devs, ports) == ["Nen", "Nep", "Nsn", "Nsp", "Nn1", "Nn2", "Np1", "Np2"]


def test_trim_paths_find_the_switched_unit_only():
    ports, devs = blocks_cmp.cmp_graph(LOGIC_CELL)
    assert blocks_cmp.trim_paths(devs, ports) == {"Nus": {"ua", "ub"}}


def test_code_nodeset_known_answer():
    ports, devs = blocks_cmp.cmp_graph(LOGIC_CELL)
    nodes = ("xc.e0b", "xc.t6b", "xc.x1", "xc.ua", "xc.ub", "xc.ts", "xc.d1", "t0", "t4", "sg", "pp")
    ref = {"zero": dict.fromkeys(nodes, 0.1), "pos": dict.fromkeys(nodes, 0.5), "neg": dict.fromkeys(nodes, 0.3)}
    ref["zero"]["xc.x1"] = 0.002

    def values(code):
        ns = blocks_cmp.code_nodeset(devs, ports, code, VDD, ref)
        assert ns.startswith(".nodeset ")
        return {k: float(v) for k, v in (item[2:].split(")=") for item in ns.split()[1:])}
    v = values(21)                                      # trim0 = 1 (unit on), trim4 = 1, trim5 = 0
    assert v["xc.e0b"] == 0 and v["xc.t6b"] == pytest.approx(VDD) and v["xc.x1"] == 0
    assert v["xc.ua"] == pytest.approx(0.5) and v["xc.ub"] == pytest.approx(0.5)
    assert v["xc.ts"] == pytest.approx(0.1 + 0.4 * 21 / 63) and v["pp"] == pytest.approx(0.1 + 0.4 * 21 / 63)
    assert v["t0"] == pytest.approx(VDD) and v["t4"] == pytest.approx(VDD) and v["sg"] == 0
    v = values(-2)                                      # unit off, sgn = 1: the negative end
    assert v["xc.ua"] == pytest.approx(0.1) and v["xc.e0b"] == pytest.approx(VDD)
    assert v["xc.d1"] == pytest.approx(0.1 + 0.2 * 2 / 63) and v["sg"] == pytest.approx(VDD)
    assert v["xc.x1"] == pytest.approx(0.002 + 0.298 * 2 / 63)   # floating at code -2: moved as the others
    with pytest.raises(KeyError):
        blocks_cmp.code_nodeset(devs, ports, 5, VDD, {"zero": ref["zero"], "pos": {}, "neg": {}})


def test_netlist_part_keeps_the_named_subcircuits_verbatim():
    text = "* head\n.param a=1\n.subckt cmp x y\nN1 x y 0 0 nmos_lvt\n+ nfin=2\n.ends cmp\n" \
           ".subckt des q\nN2 q q 0 0 nmos_lvt\n.ends des\n.subckt bias_rx z\nR1 z 0 1\n.ends\n"
    part = blocks_cmp.netlist_part(text, ("cmp", "bias_rx"))
    assert part == "* head\n.param a=1\n.subckt cmp x y\nN1 x y 0 0 nmos_lvt\n+ nfin=2\n.ends cmp\n" \
                   ".subckt bias_rx z\nR1 z 0 1\n.ends\n"
    with pytest.raises(RuntimeError):
        blocks_cmp.netlist_part(text, ("cmp", "wta"))
    with pytest.raises(RuntimeError):
        blocks_cmp.netlist_part(text.replace(".ends\n", ""), ("cmp", "bias_rx"))


def test_nodeset_needs_a_whole_operating_point():
    text = "\n".join(f"n{k} = {k * 0.01}" for k in range(60)) + "\nn.x#t = 1\n"
    ns = blocks_common.nodeset_of(text)
    assert ns.startswith(".nodeset v(n0)=0.0") and "#" not in ns
    with pytest.raises(RuntimeError):
        blocks_common.nodeset_of("a = 1\nb = 2\n")


def test_parse_cin():
    log = "cin inp_high 1.2e-15\ncin inp_low 1.3e-15\ncin inn_high 0.9e-15\ncin inn_low 1.0e-15\n"
    assert blocks_cmp.parse_cin(log)["inp_low"] == pytest.approx(1.3e-15)
    with pytest.raises(RuntimeError):
        blocks_cmp.parse_cin(log.replace("cin inn_low 1.0e-15\n", ""))
    with pytest.raises(RuntimeError):
        blocks_cmp.parse_cin(log.replace("0.9e-15", "-0.9e-15"))


# ---- comparator cases ----

def test_cases_are_the_away_kind_and_cross_their_threshold():
    lv = blocks_common.levels(0.7, 1.0)
    cases = blocks_cmp.cmp_cases_list(lv, 0.001, -0.0008)
    kinds = [(c["kind"], c["out"]) for c in cases]
    assert len(cases) == len(blocks_cmp.RAMPS) * 6
    assert set(kinds) == {("away", "rise"), ("away", "fall")}
    for c in cases:
        d0, d1 = c["p0"] - c["n0"], c["p1"] - c["n1"]
        assert (d1 > d0) == (c["out"] == "rise")
        assert min(d0, d1) < c["v_trip"] < max(d0, d1)
        assert abs(d1 - c["v_trip"]) == pytest.approx(c["r"])
        still = "p" if c["p0"] == c["p1"] else "n"
        assert c[still + "0"] == pytest.approx(lv["vl"])
        moving = "n" if still == "p" else "p"
        assert c[moving + "0"] == pytest.approx(lv["vh"])


# ---- the comparators in the receiver, on the model's pad waves ----

def test_cut_at_stop_keeps_the_run_and_refuses_a_missing_stop():
    t = np.arange(0, 301) * 1e-12
    w = {"o0": np.linspace(0, 1, t.size)}
    tc, wc = blocks_cmp.cut_at_stop(t, w, "x\ncases_stop 1.835E-10\n")
    assert tc[-1] == pytest.approx(183e-12) and wc["o0"].size == tc.size == 184
    for log in ("nothing", "cases_stop 1e-10\ncases_stop 2e-10\n", "cases_stop 4e-10\n", "cases_stop -1e-12\n"):
        with pytest.raises(RuntimeError):
            blocks_cmp.cut_at_stop(t, w, log)


def test_case_settled_both_directions():
    cases = [{"out": "rise"}, {"out": "fall"}]
    vdd = 0.7
    hi, lo = 0.6, 0.1                  # within 0.25 vdd of their rails
    assert blocks_cmp.case_settled(None, {"o0": np.array([0.0, hi]), "o1": np.array([0.7, lo])}, cases, vdd)
    assert not blocks_cmp.case_settled(None, {"o0": np.array([0.0, hi]), "o1": np.array([0.7, 0.3])}, cases, vdd)
    assert not blocks_cmp.case_settled(None, {"o0": np.array([0.0, lo]), "o1": np.array([0.7, hi])}, cases, vdd)
    body = blocks_cmp.cmp_cases_body([dict(p0=0.3, p1=0.2, n0=0.2, n1=0.2, t_ramp=8e-12, out="fall")], {}, vdd)
    assert body[-1] == "Bsettled settled 0 V = (v(o0) < 0.175)"
    ctl = blocks_cmp.cmp_cases_control(12)
    assert "stop when v(settled) > 11.5" in ctl and any(x.startswith("echo \"cases_stop") for x in ctl)


def test_run_ladder_takes_the_first_that_converges():
    tried = []

    def run(name, text):
        tried.append(text)
        if "klu" in text:
            raise RuntimeError("gmin stepping failed")
        return "log " + text
    log, options = blocks_cmp.run_ladder(run, "x", lambda o: f"deck {o}", ("klu a", "b", "c"))
    assert (log, options) == ("log deck b", "b") and tried == ["deck klu a", "deck b"]
    with pytest.raises(RuntimeError, match="klu a: gmin"):
        blocks_cmp.run_ladder(run, "x", lambda o: f"deck {o}", ("klu a", "klu b"))


def test_corners_of_keeps_a_pwl_within_tolerance():
    t = np.arange(0, 200e-12, 1e-12)
    v = 0.3 + 0.1 * np.tanh((t - 100e-12) / 10e-12)
    k = blocks_cmp.corners_of(t, v, 0.2e-3)
    assert k[0] == 0 and k[-1] == len(t) - 1 and np.all(np.diff(k) > 0)
    assert np.max(np.abs(np.interp(t, t[k], v[k]) - v)) <= 0.2e-3 + 1e-12
    assert len(k) < len(t) / 4
    # a straight line needs its two ends only
    assert list(blocks_cmp.corners_of(t, 2 * t, 1e-6)) == [0, len(t) - 1]


def walk_waves(states, times, lat=30e-12, edge=20e-12, swing=0.1, delay=(25e-12, 22e-12)):
    """Pad waves that swap the high wire with a linear edge at times + lat - edge / 2 (so each differential
    crosses 0 at times + lat), and ideal comparators that follow their input `delay` later (full, half)."""
    t = np.arange(0, times[-1] + 3 * UI, 0.25e-12)
    v = np.zeros((3, len(t)))
    v[states[0]] = swing
    outs = np.zeros((3, len(t)))
    prev = states[0]
    for tk, q in zip(times[1:], states[1:]):
        r = ramp_wave(t, tk + lat - edge / 2, edge, 0, swing)
        v[q] += r
        v[prev] -= r
        prev = q
    w = {"ra": v[0], "rb": v[1], "rc": v[2]}
    diff = v - v[[1, 2, 0]]
    for j, name in enumerate(("cab", "cbc", "cca")):
        # comparator j: high while its differential is above 0, after the full case's delay
        w[name] = VDD * (np.interp(t - delay[0], t, diff[j]) > 0)
    return t, w


def test_walk_cases_known_answer_both_directions():
    from toril import model
    states = np.array(model.walk([1, 1, 0, 0, 1, 0, 1, 1, 0], 0))
    states = np.concatenate(([0], states))
    times = 100e-12 + UI * np.arange(len(states))
    t, w = walk_waves(states, times)
    cases = blocks_cmp.walk_cases(t, w, states, times, HALF, {"full": 0.0, "half": 0.0}, 30e-12)
    full = [c for c in cases if c["kind"] == "full"]
    assert len(full) == len(states) - 1
    assert {c["out"] for c in full} == {"rise", "fall"}
    for c in full:
        assert c["delay"] == pytest.approx(25e-12, abs=0.3e-12)
        assert abs(c["slope"]) == pytest.approx(0.2 / 20e-12, rel=1e-3)
        assert c["source"] == "walk"
    # the half comparator's input crosses its trip at the same time here: the same delay
    for c in cases:
        if c["kind"] == "half":
            assert c["delay"] == pytest.approx(25e-12, abs=0.3e-12)


def test_walk_cases_garbled_raise():
    from toril import model
    states = np.concatenate(([0], model.walk([1, 0, 0, 1, 1], 0)))
    times = 100e-12 + UI * np.arange(len(states))
    t, w = walk_waves(states, times)
    bad = dict(w)
    bad["cab"] = np.zeros_like(t)
    with pytest.raises(RuntimeError, match="does not follow"):
        blocks_cmp.walk_cases(t, bad, states, times, HALF, {"full": 0.0, "half": 0.0}, 30e-12)
    # states that the waves do not carry: an input that never crosses
    with pytest.raises(RuntimeError, match="does not cross"):
        blocks_cmp.walk_cases(t, w, states[::-1].copy(), times, HALF, {"full": 0.0, "half": 0.0}, 30e-12)


def test_walk_cases_half_already_at_its_level():
    from toril import model
    states = np.concatenate(([0], model.walk([1, 0, 0, 1, 1], 0)))
    times = 100e-12 + UI * np.arange(len(states))
    t, w = walk_waves(states, times)
    full = {(c["k"], c["kind"]) for c in blocks_cmp.walk_cases(t, w, states, times, HALF,
                                                            {"full": 0.0, "half": 0.0}, 30e-12)}
    # transition 1 (A -> B): the half comparator is cbc, rising. Held high from the start it has no edge to
    # time, and the transition keeps its full case only
    k = 1
    assert (k, "half") in full
    held = dict(w)
    held["cbc"] = np.where(t < times[k] + 80e-12, VDD, w["cbc"])
    cases = blocks_cmp.walk_cases(t, held, states, times, HALF, {"full": 0.0, "half": 0.0}, 30e-12)
    assert (k, "half") not in {(c["k"], c["kind"]) for c in cases}
    assert (k, "full") in {(c["k"], c["kind"]) for c in cases}
    # held low instead, past a UI after its input's crossing (the old level, never following): a missed decision
    stuck = dict(w)
    stuck["cbc"] = np.where(t < times[k] + 30e-12 + UI + 1e-12, 0.0, w["cbc"])
    with pytest.raises(RuntimeError, match="transition 1: cbc does not follow"):
        blocks_cmp.walk_cases(t, stuck, states, times, HALF, {"full": 0.0, "half": 0.0}, 30e-12)


def case(out="rise", t_ramp=16e-12, v_trip=0.0):
    if out == "rise":
        return dict(kind="full", out=out, p0=0.15, p1=0.30, n0=0.30, n1=0.15, t_ramp=t_ramp, v_trip=v_trip)
    return dict(kind="full", out=out, p0=0.30, p1=0.15, n0=0.15, n1=0.30, t_ramp=t_ramp, v_trip=v_trip)


def test_case_delay_known_answer_both_directions():
    t = np.arange(0, 300e-12, 0.25e-12)
    start = 60e-12
    # differential crosses 0 at start + 8 ps; out crosses half at start + 8 + 20 ps
    out = ramp_wave(t, start + 23e-12, 10e-12, 0, VDD)
    assert blocks_cmp.case_delay(t, out, HALF, case("rise"), start, 300e-12) == pytest.approx(20e-12, abs=0.05e-12)
    out = ramp_wave(t, start + 31e-12, 10e-12, VDD, 0)
    assert blocks_cmp.case_delay(t, out, HALF, case("fall"), start, 300e-12) == pytest.approx(28e-12, abs=0.05e-12)
    # the threshold moves the differential's crossing: v_trip = +75 mV is crossed at 3/4 of the ramp
    out = ramp_wave(t, start + 23e-12, 10e-12, 0, VDD)
    got = blocks_cmp.case_delay(t, out, HALF, case("rise", v_trip=0.075), start, 300e-12)
    assert got == pytest.approx(16e-12, abs=0.05e-12)


def test_case_delay_takes_the_last_crossing_after_a_glitch():
    t = np.arange(0, 300e-12, 0.25e-12)
    start = 60e-12
    out = ramp_wave(t, start + 5e-12, 4e-12, 0, VDD) - ramp_wave(t, start + 12e-12, 4e-12, 0, VDD)
    out = out + ramp_wave(t, start + 40e-12, 10e-12, 0, VDD)
    assert blocks_cmp.case_delay(t, out, HALF, case("rise"), start, 300e-12) == pytest.approx(37e-12, abs=0.05e-12)


def test_case_delay_no_decision_or_wrong_start():
    t = np.arange(0, 300e-12, 0.25e-12)
    assert blocks_cmp.case_delay(t, np.zeros_like(t), HALF, case("rise"), 60e-12, 300e-12) is None
    with pytest.raises(RuntimeError, match="wrong side"):
        blocks_cmp.case_delay(t, np.full_like(t, VDD), HALF, case("rise"), 60e-12, 300e-12)


# ---- receiver back end ----

def test_rx_stimulus_changes_the_two_deciding_comparators():
    points, decide, states = blocks_rx_back.rx_stimulus(blocks_rx_back.RX_MOVES, 100e-12, UI, 10e-12, 5e-12)
    assert len(decide) == len(blocks_rx_back.RX_MOVES)
    assert states[:3] == [1, 2, 0] and states[3] == 2
    # every transition kind at least twice
    kinds = {(a, b) for a, b in zip([0] + states[:-1], states)}
    assert len(kinds) == 6
    # each kind with either deciding comparator late
    assert len({(a, b, k % 2) for k, (a, b) in enumerate(zip([0] + states[:-1], states))}) == 12
    # the later comparator of transition 0 is 5 ps after the first, crossing half at + 5 ps of its 10 ps ramp
    assert decide[0] == pytest.approx(100e-12 + 5e-12 + 5e-12)


def synth_rx(decide, states, moves, wta=15e-12, rck=40e-12, width=17e-12, settle=22e-12, sample=48e-12):
    t = np.arange(0, decide[-1] + 2 * UI, 0.25e-12)
    w = {n: np.zeros_like(t) for n in blocks_rx_back.RX_VECS}
    w["wa"] = np.full_like(t, VDD)
    prev = 0
    rdat = 0
    ck = 0
    for k, td in enumerate(decide):
        if isinstance(wta, (list, tuple)):
            d = wta[k]
        else:
            d = wta
        new = ["wa", "wb", "wc"][states[k]]
        old = ["wa", "wb", "wc"][prev]
        w[new] = w[new] + ramp_wave(t, td + d - 2e-12, 4e-12, 0, VDD)
        w[old] = w[old] - ramp_wave(t, td + d - 7e-12, 4e-12, 0, VDD)
        w["rck"] += ramp_wave(t, td + rck - 2e-12, 4e-12, 0, VDD) - ramp_wave(t, td + rck + width - 2e-12, 4e-12, 0,
                                                                              VDD)
        nd = 1 if moves[k] > 0 else 0
        if nd != rdat:
            w["rdat"] += (nd - rdat) * ramp_wave(t, td + rck + settle - 2e-12, 4e-12, 0, VDD)
            rdat = nd
        w["ck6g4r"] += (1 - 2 * ck) * ramp_wave(t, td + rck + sample - 2e-12, 4e-12, 0, VDD)
        ck = 1 - ck
        prev = states[k]
    return t, w


def test_rx_back_figures_known_answer():
    moves = blocks_rx_back.RX_MOVES
    _, decide, states = blocks_rx_back.rx_stimulus(moves, 150e-12, UI, 10e-12, 5e-12)
    wta = [15e-12 + (k % 3) * 1e-12 for k in range(len(moves))]
    t, w = synth_rx(decide, states, moves, wta=wta)
    got = blocks_rx_back.rx_back_figures(t, w, HALF, decide, states, moves, UI)
    assert got["wta_set"] == pytest.approx(17e-12, abs=0.05e-12)
    assert got["wta_set_min"] == pytest.approx(15e-12, abs=0.05e-12)
    assert got["rck_delay"] == pytest.approx(40e-12, abs=0.05e-12)
    assert got["rck_width"] == pytest.approx(17e-12, abs=0.05e-12)
    assert got["rdat_settle"] == pytest.approx(22e-12, abs=0.05e-12)
    assert got["sample_after_rck_max"] == pytest.approx(48e-12, abs=0.05e-12)
    # the sampling edge after rdat of the same transition: 48 - 22 ps
    assert got["sample_after_rdat_min"] == pytest.approx(26e-12, abs=0.05e-12)
    assert got["sample_after_rdat_max"] == pytest.approx(26e-12, abs=0.05e-12)


def test_rx_back_figures_wrong_rdat_or_missing_pulse_raises():
    moves = blocks_rx_back.RX_MOVES
    _, decide, states = blocks_rx_back.rx_stimulus(moves, 150e-12, UI, 10e-12, 5e-12)
    t, w = synth_rx(decide, states, moves)
    bad = dict(w)
    bad["rdat"] = VDD - w["rdat"]
    with pytest.raises(RuntimeError, match="rdat"):
        blocks_rx_back.rx_back_figures(t, bad, HALF, decide, states, moves, UI)
    bad = dict(w)
    cut = t > decide[5] - 1e-12
    bad["rck"] = np.where(cut & (t < decide[5] + UI - 1e-12), 0.0, w["rck"])
    with pytest.raises(RuntimeError, match="rck"):
        blocks_rx_back.rx_back_figures(t, bad, HALF, decide, states, moves, UI)


def synth_hold(decide, states, charge, hold, buffer=20e-12, fall=10e-12, rise=15e-12, inverse=8e-12):
    """tdd's hold chain on made-up edges: the old winner falls `fall` and the new one rises `rise` after each
    decision; the new winner's hold node ramps from 0 at its rise to 0.9 vdd `charge` later (None: to 0.8 vdd
    only) and falls as it loses; its hold copy is high from 5 ps after the rise to `hold` after the loss; its
    buffered copy rises `buffer` after it, its inverse falls `inverse` after it."""
    t = np.arange(0, decide[-1] + 2 * UI, 0.25e-12)
    w = {n: np.zeros_like(t) for n in ["w" + x for x in "abc"] + blocks_rx_back.HOLD_VECS}
    w.update({f"w{x}n": np.full_like(t, VDD) for x in "abc"})
    wins = [(0, -UI, decide[0] + fall)]
    for k, td in enumerate(decide):
        end = decide[k + 1] + fall if k + 1 < len(decide) else t[-1] + UI
        wins.append((states[k], td + rise, end))
    for x, up, down in wins:
        n = "abc"[x]
        w["w" + n] = np.maximum(w["w" + n], ramp_wave(t, up - 2e-12, 4e-12, 0, VDD) - ramp_wave(t, down - 2e-12,
                                                                                                  4e-12, 0, VDD))
        w[f"w{n}i"] = np.maximum(w[f"w{n}i"], ramp_wave(t, up + buffer - 2e-12, 4e-12, 0, VDD)
                                 - ramp_wave(t, down + buffer - 2e-12, 4e-12, 0, VDD))
        w[f"w{n}n"] = np.minimum(w[f"w{n}n"], VDD - ramp_wave(t, up + inverse - 2e-12, 4e-12, 0, VDD)
                                 + ramp_wave(t, down + inverse - 2e-12, 4e-12, 0, VDD))
        top = VDD if charge is not None else 0.8 * VDD
        slope = 0.9 * VDD / (charge if charge is not None else 30e-12)
        f = np.clip((t - up) * slope, 0, top) * (t >= up)
        f = np.where(t > down, np.clip(f - (t - down) * 0.1 * VDD / 1e-12, 0, None), f)
        w["f" + n] = np.maximum(w["f" + n], f)
        w["ww" + n] = np.maximum(w["ww" + n], ramp_wave(t, up + 5e-12 - 2e-12, 4e-12, 0, VDD)
                                 - ramp_wave(t, down + hold - 2e-12, 4e-12, 0, VDD))
    return t, w


@pytest.mark.parametrize("charge, hold, need", [(30e-12, 70e-12, 45e-12), (50e-12, 50e-12, 47e-12)])
def test_hold_needs_known_answer_either_side(charge, hold, need):
    # the new winner's pull-up sees its win end 8 ps after its fall, interval + 3 ps after its rise (rise 15 ps,
    # fall 10 ps after the decisions): the charge need is charge - 3 ps; the winner after next's buffered input
    # rises interval + 25 ps after the old winner's fall: the stale need is hold - 25 ps
    _, decide, states = blocks_rx_back.rx_stimulus(blocks_rx_back.RX_MOVES, 150e-12, UI, 10e-12, 5e-12)
    t, w = synth_hold(decide, states, charge, hold)
    got = blocks_rx_back.hold_needs(t, w, VDD, decide, states, UI)
    assert got["win_need_charge"] == pytest.approx(charge - 3e-12, abs=0.3e-12)
    assert got["win_need_stale"] == pytest.approx(hold - 25e-12, abs=0.3e-12)
    assert got["win_need"] == pytest.approx(need, abs=0.3e-12)
    assert got["hold_max"] == pytest.approx(hold, abs=0.3e-12)
    assert got["hold_charge_max"] == pytest.approx(charge, abs=0.3e-12)


def test_hold_needs_uncharged_node_or_missing_edge():
    _, decide, states = blocks_rx_back.rx_stimulus(blocks_rx_back.RX_MOVES, 150e-12, UI, 10e-12, 5e-12)
    t, w = synth_hold(decide, states, None, 50e-12)
    got = blocks_rx_back.hold_needs(t, w, VDD, decide, states, UI)
    # never at 0.9 vdd: each win needs its interval and two UI more
    assert got["win_need_charge"] == pytest.approx(max(np.diff(decide)) + 2 * UI)
    assert got["hold_charge_max"] == pytest.approx(2 * UI)
    t, w = synth_hold(decide, states, 30e-12, 50e-12)
    bad = dict(w)
    bad["wwb"] = np.full_like(t, VDD)              # the hold copy of b never falls
    with pytest.raises(RuntimeError, match="wwb never falls"):
        blocks_rx_back.hold_needs(t, bad, VDD, decide, states, UI)
    bad = dict(w)
    bad["wci"] = np.zeros_like(t)
    with pytest.raises(RuntimeError, match="wci rising"):
        blocks_rx_back.hold_needs(t, bad, VDD, decide, states, UI)


# ---- driver ----

def test_symbols_pair_rise_and_fall():
    ev = [(100e-12, 1, 1), (101e-12, 0, -1), (178e-12, 2, 1), (179e-12, 1, -1)]
    assert blocks_drv.symbols(ev, UI) == [(100e-12, 1, 101e-12, 0), (178e-12, 2, 179e-12, 1)]
    with pytest.raises(ValueError):
        blocks_drv.symbols(ev[:-1], UI)
    with pytest.raises(ValueError):
        blocks_drv.symbols([(100e-12, 1, 1), (160e-12, 0, -1)], UI)


def test_shapes_normalise_and_delay():
    t = np.arange(0, 600e-12, 0.25e-12)
    # wire 0 rises at enc 100 ps (current 20 ps later), wire 1 falls at enc 100 ps (current 25 ps later)
    cur = [ramp_wave(t, 115e-12, 10e-12, -1e-3, 2e-3), ramp_wave(t, 120e-12, 10e-12, 2e-3, -1e-3),
           np.full_like(t, -1e-3)]
    levels = [(-1e-3, 2e-3)] * 3
    grid = np.arange(-20e-12, 80e-12, 0.5e-12)
    rise, fall, d_r, d_f, t50 = blocks_drv.shapes(t, cur, [(100e-12, 0, 100e-12, 1)], levels, grid, UI)
    assert d_r[0] == pytest.approx(20e-12, abs=0.05e-12)
    assert d_f[0] == pytest.approx(25e-12, abs=0.05e-12)
    assert t50[0] == pytest.approx(122.5e-12, abs=0.05e-12)
    assert rise[0] == pytest.approx(0) and rise[-1] == pytest.approx(1)
    assert fall[0] == pytest.approx(1) and fall[-1] == pytest.approx(0)


def test_duty_and_jitter_known_answer():
    k = np.arange(40)
    even = k % 2 == 0
    # even symbols 1 ps late: intervals from even 76.125 ps, from odd 80.125 ps -> duty error -2 ps... and back
    times = 100e-12 + k * UI + np.where(even, 1e-12, -1e-12)
    duty, pp = blocks_drv.duty_and_jitter(times, even, UI)
    assert duty == pytest.approx(-4e-12, abs=1e-16)
    assert pp == pytest.approx(0, abs=1e-16)
    jit = times + np.where(k == 7, 0.5e-12, 0) + np.where(k == 20, -0.3e-12, 0)
    duty, pp = blocks_drv.duty_and_jitter(jit, even, UI)
    assert pp == pytest.approx(0.8e-12, rel=0.05)
    duty, _ = blocks_drv.duty_and_jitter(times, ~even, UI)
    assert duty == pytest.approx(4e-12, abs=1e-16)
    with pytest.raises(ValueError):
        blocks_drv.duty_and_jitter(times, np.ones(40, dtype=bool), UI)


# ---- divider low time ----

def test_div_case_and_need():
    t = np.arange(0, 1000e-12, 0.25e-12)
    ck = np.full_like(t, VDD)
    q = np.zeros_like(t)
    level = 0
    for n in range(12):
        te = 100e-12 + n * UI
        ck = ck - ramp_wave(t, te - 14e-12 - 2e-12, 4e-12, 0, VDD) + ramp_wave(t, te - 2e-12, 4e-12, 0, VDD)
        q = q + (1 - 2 * level) * ramp_wave(t, te + 17e-12 - 2e-12, 4e-12, 0, VDD)
        level = 1 - level
    low, qr, qf, ok = blocks_rx_back.div_case(t, ck, q, VDD, 150e-12)
    assert low == pytest.approx(14e-12, abs=0.05e-12)
    assert qr == pytest.approx(17e-12, abs=0.05e-12) and qf == pytest.approx(17e-12, abs=0.05e-12)
    assert ok
    # a divider that misses an edge
    q2 = np.where(t > 600e-12, q[np.searchsorted(t, 600e-12)], q)
    assert not blocks_rx_back.div_case(t, ck, q2, VDD, 150e-12)[3]


def fake_divider(need_index, n=12, far=None):
    """measure(ks) of a divider good from width index need_index up (far: an index whose clock-to-q is 3 ps off
    the nominal's, a half-charged node); low time = index + 4 ps. Records the indices run."""
    ran = []

    def measure(ks):
        ran.append(list(ks))
        out = {}
        for k in ks:
            clean = k >= need_index
            qr = 17e-12 + (3e-12 if k == far else 0.0)
            out[k] = ((k + 4) * 1e-12, qr if clean else float("nan"), 17e-12 if clean else float("nan"), clean)
        return out
    return measure, ran


def test_div_search_known_answer_by_bisection():
    for need in range(1, 11):
        measure, ran = fake_divider(need)
        got, cases = blocks_rx_back.div_search(measure, 2e-12)
        assert got == pytest.approx((need + 4) * 1e-12)
        # the nominal and the middle first, then one width a run: at most four runs, five widths
        assert ran[0] == [5, 11] and len(ran) <= 4 and all(len(r) == 1 for r in ran[1:])
        assert need in cases and need - 1 in cases
    # a clock-to-q 3 ps off the nominal's is not good: the need moves above it
    measure, _ = fake_divider(3, far=3)
    assert blocks_rx_back.div_search(measure, 2e-12)[0] == pytest.approx(8e-12)


def test_div_search_garbled_raises():
    measure, _ = fake_divider(0)
    with pytest.raises(ValueError, match="narrowest"):
        blocks_rx_back.div_search(measure, 2e-12)
    measure, _ = fake_divider(12)           # not even the nominal toggles
    with pytest.raises(ValueError, match="widest"):
        blocks_rx_back.div_search(measure, 2e-12)


# ---- des window ----

def emulate_des(take, half=HALF, warm_new=True, shift=None):
    """The trials a des run would echo (parse_des's tuples) for a latch whose trial (edge, x, direction) takes
    the new value where take(edge, x, d) is true; the bisection as des_control writes it. shift: (trial index,
    ps) places one trial off its x."""
    los, his, loh, hih = -1, blocks_des.DES_SPAN - 1, -1, blocks_des.DES_SPAN - 1
    out = []

    def trial(j, edge, x, d):
        new = take(edge, x, d) if warm_new or j else False
        if shift and shift[0] == len(out):
            x += shift[1] * 1e-12
        cap = new if d > 0 else not new
        out.append((j, edge, x, d, 0.69 if cap else 0.01))
        return new
    for units in blocks_des.des_steps():
        if units[0][1] == "both":
            trial(0, "rise", blocks_des.DES_LO, 1)
            trial(0, "fall", blocks_des.DES_LO, 1)
        mids = {u: ((loh + hih) if role == "hold" else (los + his)) // 2 for u, role in units}
        for u, role in units:
            x = blocks_des.des_x(mids[u])
            news = [trial(j, edge, x, d) for j, d in ((1 + 2 * u, -1), (2 + 2 * u, 1)) for edge in ("rise", "fall")]
            if role in ("both", "setup"):
                los, his = (mids[u], his) if all(news) else (los, mids[u])
            if role in ("both", "hold"):
                loh, hih = (loh, mids[u]) if not any(news) else (mids[u], hih)
    return out


def window(setup, hold, late=None):
    """take(): new before -setup, old from hold, inside the window the rising edge old and the falling new;
    late: (x0, x1) where the rising edge with rdat rising takes the new value again (a late capture)."""
    def take(edge, x, d):
        if late and edge == "rise" and d > 0 and late[0] - 1e-15 <= x <= late[1] + 1e-15:
            return True
        if x <= -setup + 1e-15:
            return True
        if x >= hold - 1e-15:
            return False
        return edge == "fall"
    return take


def test_des_steps_units_and_periods():
    steps = blocks_des.des_steps()
    assert len(steps) == blocks_des.DES_STEPS and steps[0] == [(0, "both")]
    units = [u for st in steps for u, _ in st]
    assert units == list(range(2 * blocks_des.DES_STEPS - 1))
    assert all([r for _, r in st] == ["setup", "hold"] for st in steps[1:])
    assert 2 ** blocks_des.DES_STEPS >= blocks_des.DES_SPAN


def test_des_replay_known_answer():
    for setup, hold in ((4.5, 1.5), (1.5, 3.0), (2.5, -0.5), (9.0, 6.0), (-5.5, 6.0)):
        trials = emulate_des(window(setup * 1e-12, hold * 1e-12))
        assert len(trials) == 2 + 4 * (2 * blocks_des.DES_STEPS - 1)
        s, h = blocks_des.des_brackets_window(*blocks_des.des_replay(trials, HALF))
        assert s == pytest.approx(setup * 1e-12, abs=1e-16) and h == pytest.approx(hold * 1e-12, abs=1e-16)


def test_des_late_capture_sets_the_hold_where_a_unit_meets_it():
    # the rising edge with rdat rising takes the new value again at +2.5..+3.5 ps: the hold bisection's probes at
    # +2.5 (then +4.5, +3.5, +4.0) see it, so the hold is the first x past it, not the window's 1 ps
    trials = emulate_des(window(1.5e-12, 1e-12, late=(2.5e-12, 3.5e-12)))
    s, h = blocks_des.des_brackets_window(*blocks_des.des_replay(trials, HALF))
    assert s == pytest.approx(1.5e-12, abs=1e-16) and h == pytest.approx(4.0e-12, abs=1e-16)


def test_des_window_past_the_search_raises():
    # the rising edge with rdat falling never takes the new value: no unit takes it in all four trials
    never = lambda edge, x, d: x < 0 and not (edge == "rise" and d < 0)  # noqa: E731
    with pytest.raises(ValueError, match="outside"):
        blocks_des.des_brackets_window(*blocks_des.des_replay(emulate_des(never), HALF))
    with pytest.raises(ValueError, match="old value"):
        blocks_des.des_replay(emulate_des(window(9.5e-12, 0)), HALF)
    with pytest.raises(ValueError, match="outside"):
        blocks_des.des_brackets_window(*blocks_des.des_replay(emulate_des(window(1e-12, 6.5e-12)), HALF))
    with pytest.raises(ValueError, match="old value"):
        blocks_des.des_replay(emulate_des(window(1e-12, 1e-12), warm_new=False), HALF)
    with pytest.raises(ValueError, match="still"):
        blocks_des.des_brackets_window((3, 5), (20, 21))
    with pytest.raises(ValueError, match="kept the old"):
        blocks_des.des_brackets_window((20, 21), (9, 10))


def test_des_replay_garbled_raises():
    trials = emulate_des(window(1.5e-12, 1e-12))
    with pytest.raises(ValueError, match="trials"):
        blocks_des.des_replay(trials[:-1], HALF)
    with pytest.raises(ValueError, match="bisection"):
        blocks_des.des_replay(emulate_des(window(1.5e-12, 1e-12), shift=(9, 0.5)), HALF)
    swapped = list(trials)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(ValueError, match="due"):
        blocks_des.des_replay(swapped, HALF)
    nan = list(trials)
    nan[4] = nan[4][:4] + (float("nan"),)
    with pytest.raises(ValueError, match="latch"):
        blocks_des.des_replay(nan, HALF)


def test_des_control_lines():
    c = blocks_des.des_control(VDD)
    n_units = 2 * blocks_des.DES_STEPS - 1
    assert sum(line.startswith("alter @vd[pwl]") for line in c) == blocks_des.DES_STEPS
    assert sum(line == "resume" for line in c) == 1 + blocks_des.DES_STEPS
    assert sum(line.startswith('echo "des_trial') for line in c) == 2 + 4 * n_units
    # the last alter holds every move: three a period, two points each, after the start point
    last = [line for line in c if line.startswith("alter")][-1]
    assert last.count("$&m") == 2 * 3 * (1 + 2 * n_units)
    # a trial with rdat falling takes the new value below half, one with rdat rising above it
    k = c.index("if q1r > 0.35")
    assert c[k + 1:k + 5] == ["let nold = nold + 1", "else", "let nnew = nnew + 1", "end"]
    k = c.index("if q2r > 0.35")
    assert c[k + 1:k + 5] == ["let nnew = nnew + 1", "else", "let nold = nold + 1", "end"]
    # the first unit moves both brackets; a setup unit its own; a hold unit its own
    assert c.count("if nnew > 3.5") == blocks_des.DES_STEPS and c.count("if nold > 3.5") == blocks_des.DES_STEPS
    assert "let mid1 = floor((los + his) / 2)" in c and "let mid2 = floor((loh + hih) / 2)" in c


def test_parse_des_reads_its_lines_and_refuses_gaps():
    log = "des_edges 1.00644E-10 1.77726E-10\ndes_trial 0 rise -9.000000e-12 1 0.692348\n" \
          "des_trial 1 fall -1.5E-12 -1 0.0101031\ndes_end 1.9E-09\n"
    r0, f0, trials, end = blocks_des.parse_des(log)
    assert (r0, f0, end) == (1.00644e-10, 1.77726e-10, 1.9e-9)
    assert trials == [(0, "rise", -9e-12, 1, 0.692348), (1, "fall", -1.5e-12, -1, 0.0101031)]
    with pytest.raises(RuntimeError):
        blocks_des.parse_des(log.replace("des_end 1.9E-09\n", ""))
    with pytest.raises(RuntimeError):
        blocks_des.parse_des(log + "des_edges 1e-10 2e-10\n")


def synth_des(echoed, r0, f0, end, half=HALF, skew=0.0):
    """Waves of a run: ck6g4r from r0, f0 every 2 UI (skew added to the edges after the first), rdat moving at
    every trial's and dummy's time, the latches at the echoed values from each edge to its read."""
    t = np.arange(0, end + 1e-12, 0.25e-12)
    per = 2 * UI
    ck = np.zeros_like(t)
    for j in range(2 * (2 * blocks_des.DES_STEPS - 1) + 2):
        sk = skew if j else 0.0
        ck += ramp_wave(t, r0 + j * per + sk - 2e-12, 4e-12, 0, VDD) - ramp_wave(t, f0 + j * per + sk - 2e-12,
                                                                                4e-12, 0, VDD)
    moves = []
    a1, b1 = np.zeros_like(t), np.zeros_like(t)
    for j, edge, x, d, q in echoed:
        te = (r0 if edge == "rise" else f0) + per * (j + 1)
        moves.append(te + x)
        if edge == "rise":
            moves.append(te + blocks_des.DES_DUMMY)
        lat = a1 if edge == "rise" else b1
        m = (t >= te) & (t < te + 2 * blocks_des.DES_READ)
        lat[m] = q
    rd = np.zeros_like(t)
    for n, tm in enumerate(sorted(moves)):
        rd += (1 if n % 2 == 0 else -1) * ramp_wave(t, tm - 3e-12, 6e-12, 0, VDD)
    return t, {"ck": ck, "a1": a1, "b1": b1, "rd": rd}


def test_des_check_waves_known_answer_and_garbled():
    echoed = emulate_des(window(2e-12, 1e-12))
    r0, f0 = 100e-12, 178e-12
    end = f0 + 2 * UI * (2 * (2 * blocks_des.DES_STEPS - 1) + 1) + blocks_des.DES_READ + 1e-12
    t, w = synth_des(echoed, r0, f0, end)
    blocks_des.des_check_waves(t, w, HALF, r0, f0, echoed)
    # a move 0.5 ps off where the echo places it
    bad = list(echoed)
    bad[7] = (bad[7][0], bad[7][1], bad[7][2] + 0.5e-12, bad[7][3], bad[7][4])
    with pytest.raises(RuntimeError, match="rdat"):
        blocks_des.des_check_waves(t, w, HALF, r0, f0, bad)
    # a latch read other than echoed
    bad = list(echoed)
    bad[9] = bad[9][:4] + (0.69 - bad[9][4] + 0.01,)
    with pytest.raises(RuntimeError, match="latch"):
        blocks_des.des_check_waves(t, w, HALF, r0, f0, bad)
    # ck6g4r off its 2 UI grid
    t, w = synth_des(echoed, r0, f0, end, skew=1e-12)
    with pytest.raises(RuntimeError, match="ck6g4r"):
        blocks_des.des_check_waves(t, w, HALF, r0, f0, echoed)


def test_read_waves_column_count(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time a b\n0 1 2\n1e-12 3 4\n")
    t, w = blocks_common.read_waves(p, ["a", "b"])
    assert list(w["b"]) == [2, 4]
    with pytest.raises(RuntimeError):
        blocks_common.read_waves(p, ["a"])


def test_on_grid_rounds_up_to_whole_steps():
    assert blocks_common.on_grid(803.125e-12) == pytest.approx(803.25e-12)
    assert blocks_common.on_grid(803.0e-12) == pytest.approx(803.0e-12)
    t = np.arange(0, 803.0e-12, 0.25e-12)
    with pytest.raises(RuntimeError):
        blocks_common.ran_to(t, 803.25e-12, "x")


def test_two_levels_of_a_wire():
    t = np.arange(0, 2000e-12, 0.25e-12)
    i = -1e-3 + 3e-3 * ((t // UI) % 3 == 0) + 0.05e-3 * np.sin(t * 1e11)
    lo, hi = blocks_drv.two_levels(i)
    assert lo == pytest.approx(-1e-3, abs=0.02e-3)
    assert hi == pytest.approx(2e-3, abs=0.02e-3)
    with pytest.raises(ValueError):
        blocks_drv.two_levels(np.r_[np.full(1000, -1e-3), [2e-3]])


def test_measure_rejects_an_unknown_part(tmp_path):
    corner = {"name": "tt", "vdd": 0.7, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wscale": 1}
    with pytest.raises(RuntimeError, match="unknown parts"):
        blocks.measure(tmp_path, "* header\n", TERM, corner, parts=["nothing"])


def test_drv_ac_figures_interpolate_at_the_fundamental():
    f = np.logspace(8, np.log10(2e10), 10)
    y = {"gh": np.full(10, 1e-3), "ch": np.where(f < 6.4e9, 50e-15, 40e-15), "gl": np.full(10, 2e-3),
         "cl": 10e-15 * np.log10(f / 1e8)}
    got = blocks_drv.drv_ac_figures(0.37, 0.16, 0.16, 2e-3, -1e-3, -1e-3, f, y)
    assert got["c_out_low"] == pytest.approx(10e-15 * np.log10(64), rel=1e-6)
    assert 40e-15 <= got["c_out_high"] <= 50e-15
    assert got["i_low"] == pytest.approx(-1e-3) and got["y_out"]["g_low"][0] == pytest.approx(2e-3)
    with pytest.raises(RuntimeError):
        blocks_drv.drv_ac_figures(0.37, 0.16, 0.16, 2e-3, -1e-3, -1e-3, f, dict(y, cl=-y["cl"]))
    with pytest.raises(RuntimeError):
        blocks_drv.drv_ac_figures(0.37, 0.16, 0.16, 2e-3, -1e-3, -1e-3, f[:3], {k: v[:3] for k, v in y.items()})


def test_drv_ac_body_holds_the_ac_copies_at_the_driven_pads():
    body = blocks_drv.drv_ac_body()
    # each held pad follows its driven pad by a unit VCVS; the AC sources sit in series on the high and a low pad
    for line in ("Eha eha 0 pa 0 1", "Ehb hb 0 pb 0 1", "Ehc hc 0 pc 0 1", "Ela la 0 pa 0 1", "Elb elb 0 pb 0 1",
                 "Elc lc 0 pc 0 1", "vha ha eha dc 0 ac 1", "vlb lb elb dc 0 ac 1"):
        assert line in body
    assert sum(" ac " in line for line in body) == 2
    assert "keepopinfo" in blocks_drv.DRV_AC_OPTIONS


def test_drv_stimulus_is_the_lanes_shifted_earlier():
    from toril import txbench
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1]      # every bit changes at the second word
    body = blocks_drv.drv_tx_body(bits, 0.23)
    t0 = txbench.T0 - blocks_drv.DRV_LEAD_CUT
    for line in txbench.clock_sources("vdd", wire=True, t0=t0) + txbench.data_sources(bits, "vdd", t0=t0):
        assert line in body
    text = "\n".join(body)
    # ck6g4i starts 180 ps before the lane's 200 ps; the data's first launch and tx_rst's release with it
    assert "time < 20.000p" in text and "time < 200.000p" not in text
    assert "(time-305.000p)" in text and "(time-485.000p)" not in text
    assert "pwl(0 {vdd} 420.0p {vdd} 430.0p 0)" in text
    # the lane's own stimulus is unchanged
    assert txbench.clock_sources("vdd") == txbench.clock_sources("vdd", t0=200e-12)
    assert "time < 200.000p" in "\n".join(txbench.clock_sources("vdd"))
