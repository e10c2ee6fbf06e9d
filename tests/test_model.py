# ======================================================================================================
# test_model.py: the statistical model's own measurement code
# ======================================================================================================
import math

import numpy as np
import pytest

from toril import model, offset

R = 50.0
RS = 0.229
DI = 3e-3                      # i_high - i_low


def shape_axis():
    return np.arange(0.0, 41e-12, 1e-12)


CODES = np.arange(-63, 64)
BODY = ["N1 d g s b nmos_lvt nfin=2", "Nu d g s b nmos_lvt nfin=8"]     # a pair device and one DAC unit


def trim_tables(half_shift=0.0, half_gain=1.0, on_from=8):
    """A 1 mV LSB trim at every level; N1 moves every trip 1:1 at every code, Nu (a unit on from |code| =
    on_from) moves it +0.5 V/V on the positive side, -0.5 on the negative, and not at all where it is off. The
    half crossing's trip sits half_shift above the others and its trim moves half_gain times as far."""
    at = {L: {"zero": 0.0, "pos": 63e-3, "neg": -63e-3} for L in ("cal", "full")}
    at["half"] = {"zero": half_shift, "pos": half_shift + half_gain * 63e-3, "neg": half_shift - half_gain * 63e-3}
    sens = {L: {"zero": [1.0, 0.0], "pos": [1.0, 0.5], "neg": [1.0, -0.5]} for L in ("cal", "full", "half")}
    return {"devices": ["N1", "Nu"], "trip_at": at, "sens_at": sens, "switched": ["Nu"],
            "on": [[1.0 if abs(c) >= on_from else 0.0 for c in CODES]]}


def blocks():
    """A made-up block set: linear driver edges of 20 ps from 10 ps, one full, half and away case set."""
    t = shape_axis()
    rise = np.clip((t - 10e-12) / 20e-12, 0, 1)
    cases = []
    for out in ("rise", "fall"):
        for slope, d_full, d_half in ((5e9, 20e-12, 16e-12), (20e9, 14e-12, 12e-12)):
            cases.append(dict(kind="full", out=out, p0=0, p1=0, n0=0, n1=0, t_ramp=1e-11, v_trip=0.0,
                              slope=slope, delay=d_full))
            cases.append(dict(kind="half", out=out, p0=0, p1=0, n0=0, n1=0, t_ramp=1e-11, v_trip=0.0,
                              slope=slope, delay=d_half))
            for r, d in ((2e-3, 40e-12), (8e-3, 20e-12)):
                cases.append(dict(kind="away", out=out, p0=0, p1=0, n0=0, n1=0, t_ramp=1e-11, v_trip=-r,
                                  slope=slope, delay=d))
    return {"corner": "test", "vdd": 0.7, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wscale": 1.0,
            "levels": {"rs": RS},
            "drv": {"i_high": 2e-3, "i_low": -1e-3, "c_out": 20e-15, "t": t.tolist(), "rise": rise.tolist(),
                    "fall": (1 - rise).tolist(), "delay": 20e-12},
            "tx": {"duty_error": 0.0, "symbol_jitter_pp": 0.0},
            "term": {"r": R, "rt": 4.0, "ct": 10e-12},
            "cmp": {"c_in": 1e-15, "trip": 0.0, "transfer": [1e-3 * c for c in range(-63, 64)],
                    "sensitivity": [1.0, -1.0], "cases": cases, **trim_tables()},
            "rx": {"rck_delay": 40e-12, "rck_delay_min": 39e-12, "rck_delay_max": 42e-12, "rck_width": 18e-12,
                   "rck_width_min": 17e-12, "rck_width_max": 19e-12, "rdat_settle": 25e-12,
                   "rdat_settle_min": 21e-12, "sample_after_rck_min": 50e-12, "sample_after_rck_max": 55e-12,
                   "div_low_need": 12e-12, "des_setup": 5e-12, "des_hold": 1e-12, "win_need": 40e-12}}


def ideal_resp():
    """A network of no delay and no bandwidth: v_rx - rs = r P i at once."""
    t = np.arange(0, 20e-12, model.DT)
    h = np.zeros((len(t), 3, 3))
    h[0] = R * model.projector() / model.DT
    return t, h, np.cumsum(h, axis=0) * model.DT


# ---- blocks ----

def test_check_accepts_and_refuses():
    model.check(blocks())
    b = blocks()
    del b["rx"]["des_hold"]
    with pytest.raises(KeyError):
        model.check(b)
    b = blocks()
    b["drv"]["c_out"] = float("nan")
    with pytest.raises(ValueError):
        model.check(b)
    b = blocks()
    b["cmp"]["transfer"] = b["cmp"]["transfer"][:-1]
    with pytest.raises(ValueError):
        model.check(b)
    b = blocks()
    b["cmp"]["cases"][0]["delay"] = float("nan")
    with pytest.raises(ValueError):
        model.check(b)
    b = blocks()
    del b["cmp"]["cases"][0]["slope"]
    with pytest.raises(KeyError):
        model.check(b)


# ---- network ----

def test_rc_step_by_fft():
    """H = R / (1 + jw RC): step R (1 - exp(-t/RC)), tau 10 ps (H cut at 1 THz, where it is still R/63: the
    cut's ringing leaves 0.3 %)."""
    df = 50e6
    f = np.arange(0, 1e12 + df / 2, df)
    tau = 10e-12
    t, h, s = model.impulse_step(f, R / (1 + 2j * np.pi * f * tau))
    want = R * (1 - np.exp(-t / tau))
    at = (t > 2e-12) & (t < 100e-12)
    assert np.max(np.abs(s[at] - want[at])) < 0.005 * R
    assert s[-1] == pytest.approx(R, rel=5e-3)


def test_delay_step_by_fft():
    """A pure 30 ps delay behind a 2 ps RC: the step's half point at 30 ps + RC ln 2."""
    df = 50e6
    f = np.arange(0, 1e12 + df / 2, df)
    t, h, s = model.impulse_step(f, np.exp(-2j * np.pi * f * 30e-12) / (1 + 2j * np.pi * f * 2e-12))
    half = t[np.nonzero(s >= 0.5)[0][0]]
    assert half == pytest.approx(30e-12 + 2e-12 * math.log(2), abs=0.6e-12)


def test_termination_star():
    """At DC no common-mode path (rows sum to 0); a differential pair sees 2 r; Ct shorted: the common mode
    sees r/3 + rt per the three wires."""
    b = blocks()
    y0 = model.termination(b, [0.0])[0]
    assert np.allclose(y0 @ np.ones(3), 0)
    v = np.array([1.0, -1.0, 0.0])
    assert (y0 @ v)[0] == pytest.approx(1 / R)
    y_hi = model.termination(b, [1e15])[0]
    i_cm = (y_hi @ np.ones(3)).sum()
    assert 1 / i_cm == pytest.approx(R / 3 + 4.0, rel=1e-6)


def test_transimpedance_low_frequency_is_dc():
    b = blocks()
    f, h = model.transimpedance(b, np.array([0.0, 50e6]))
    assert np.allclose(h[0], R * model.projector())
    assert np.max(np.abs(h[1] - h[0])) < 0.01 * R


def test_isi_span():
    t = np.arange(0, 1e-9, model.DT)
    s = np.zeros((len(t), 3, 3))
    s[:, 0, 0] = 1 - np.exp(-t / 100e-12)           # within 0.5 % after 100 ps * ln 200 = 530 ps: 7 UI
    t_settle, span = model.isi_span(t, s)
    assert t_settle == pytest.approx(100e-12 * math.log(200), abs=1e-12)
    assert span == 7
    s[:, 0, 0] = 1 - np.exp(-t / 5e-12)
    assert model.isi_span(t, s)[1] == model.ISI_SPAN_MIN


# ---- waves ----

def test_waves_levels_and_edge():
    """An ideal network: A high gives V_H = rs + 2/3 r dI and V_L = rs - 1/3 r dI; the change A -> B follows
    the driver's shape (half way 20 ps after the symbol time)."""
    b = blocks()
    t = np.arange(0, 200e-12, 0.5e-12)
    ra, rb, rc = model.waves(b, [0, 1], [0.0, 100e-12], t, resp=ideal_resp())
    assert ra[10] == pytest.approx(RS + R * DI * 2 / 3, abs=1e-6)
    assert rb[10] == pytest.approx(RS - R * DI / 3, abs=1e-6)
    assert rc[-1] == pytest.approx(RS - R * DI / 3, abs=1e-6)
    assert rb[-1] == pytest.approx(RS + R * DI * 2 / 3, abs=1e-6)
    d = ra - rb
    cross = t[np.nonzero(d < 0)[0][0]]
    assert cross == pytest.approx(120e-12, abs=0.6e-12)


def test_shapes_cut_to_their_own_edge():
    """A record that starts on the previous symbol's falling tail (0.3 -> 0 by 10 ps) is held at its lowest
    point before the edge; a clean record keeps its values."""
    b = blocks()
    t = shape_axis()
    rise = np.array(b["drv"]["rise"])
    tail = np.where(t < 10e-12, 0.3 * (1 - t / 10e-12), 0.0) + rise
    b["drv"]["rise"] = tail.tolist()
    st, r, f = model.shapes(b["drv"])
    assert np.allclose(r, rise)
    assert np.allclose(f, 1 - rise)
    b["drv"]["rise"] = (0.4 * rise).tolist()
    with pytest.raises(ValueError):
        model.shapes(b["drv"])


def test_waves_refuse_a_repeated_state():
    with pytest.raises(ValueError):
        model.waves(blocks(), [0, 1, 1], [0.0, 1e-10, 2e-10], np.arange(0, 3e-10, 1e-12), resp=ideal_resp())


# ---- comparators and decisions ----

def test_roles():
    # A -> B: cab (A-B) falls full, cbc (B-C) rises half, cca (C-A) ends at 0 rising
    assert model.roles(0, 1) == ((0, -1), (1, 1), (2, 1))
    # A -> C: cca (C-A) rises full, cbc (B-C) falls half, cab (A-B) ends at 0 falling
    assert model.roles(0, 2) == ((2, 1), (1, -1), (0, -1))


def test_cmp_delay_interpolation():
    b = blocks()
    assert model.cmp_delay(b, "full", "rise", 5e9) == pytest.approx(20e-12)
    assert model.cmp_delay(b, "full", "rise", 10e9) == pytest.approx(17e-12)     # half way in log slope
    assert model.cmp_delay(b, "full", "rise", 1e12) == pytest.approx(14e-12)     # end held
    assert model.cmp_delay(b, "half", "fall", 20e9) == pytest.approx(12e-12)
    assert model.cmp_delay(b, "away", "rise", 5e9, overdrive=4e-3) == pytest.approx(30e-12)
    b["cmp"]["cases"] = [c for c in b["cmp"]["cases"] if c["kind"] != "away"]
    assert model.cmp_delay(b, "away", "rise", 5e9, overdrive=4e-3) is None


def test_cmp_delay_takes_the_walk_cases_before_the_ramps():
    b = blocks()
    # delay = 30 ps - 2 ps per e-fold of slope, on three slopes, both sides of the line by 0.1 ps
    walk = [dict(kind="full", out="rise", v_trip=0.0, slope=s, delay=(30 - 2 * np.log(s / 5e9) + e) * 1e-12,
                 source="walk", k=i) for i, (s, e) in enumerate(((5e9, 0.1), (5e9, -0.1), (10e9, 0.0),
                                                                  (20e9, 0.1), (20e9, -0.1)))]
    b["cmp"]["cases"] += walk
    model.check(b)
    assert model.cmp_delay(b, "full", "rise", 10e9) == pytest.approx((30 - 2 * np.log(2)) * 1e-12, abs=1e-15)
    assert model.cmp_delay(b, "full", "rise", 1e12) == pytest.approx((30 - 2 * np.log(4)) * 1e-12, abs=1e-15)
    assert model.cmp_delay(b, "full", "rise", 1e9) == pytest.approx(30e-12, abs=1e-15)     # ends held
    # the other output and kinds keep their ramp cases
    assert model.cmp_delay(b, "full", "fall", 5e9) == pytest.approx(20e-12)
    assert model.cmp_delay(b, "away", "rise", 5e9, overdrive=4e-3) == pytest.approx(30e-12)
    # one slope only: the mean
    assert model.walk_fit(walk[:2], 7e9) == pytest.approx(30e-12)
    bad = blocks()
    bad["cmp"]["cases"].append(dict(kind="half", out="fall", slope=-1e9, delay=2e-11, source="walk"))
    with pytest.raises(KeyError):
        model.check(bad)


def ramps(t, t_full, t_half, ramp=30e-12):
    """Waves of A -> B at the RX: A falls from V_H to V_L from t_full, B rises from V_L to V_H from t_half."""
    vh, vl = RS + 0.1, RS - 0.05
    up = lambda t0: np.clip((t - t0) / ramp, 0, 1)          # noqa: E731
    ra = vh - (vh - vl) * up(t_full)
    rb = vl + (vh - vl) * up(t_half)
    return ra, rb, np.full_like(t, vl)


@pytest.mark.parametrize("t_b, trip_bc, decided", [(85e-12, 2e-3, 0), (120e-12, 60e-3, 1)])
def test_decision_is_the_later(t_b, trip_bc, decided):
    """A falls from 100 ps, B rises from t_b (30 ps ramps, 10 V/ns on A - B where both move): cab crosses 0 at
    (100 + t_b + 30) / 2 ps; cbc crosses its trip at t_b + 30 ps x trip / 150 mV (5 V/ns). The later
    output decides, in either order: t_b 85 ps: cab 107.5 + 17 (log-interpolated) = 124.5 ps against cbc
    85.4 + 16 = 101.4 ps; t_b 120 ps (trip 60 mV): cab 125 + 17 = 142 ps against cbc 132 + 16 = 148 ps."""
    b = blocks()
    t = np.arange(0, 400e-12, 0.25e-12)
    ra, rb, rc = ramps(t, 100e-12, t_b)
    dec = model.decisions(b, ra, rb, rc, t, [0, 1], [0.0, 100e-12], [0.0, trip_bc, 0.0], lat=20e-12, onset=0.0)
    full = (100e-12 + t_b + 30e-12) / 2 + 17e-12
    half = t_b + 30e-12 * trip_bc / 0.15 + 16e-12
    assert dec["full"][0] == pytest.approx(full, abs=0.05e-12)
    assert dec["half"][0] == pytest.approx(half, abs=0.05e-12)
    assert dec["decision"][0] == pytest.approx(max(full, half), abs=0.05e-12)
    assert dec["decided"][0] == decided


def test_half_already_on_its_side():
    """cbc with a trip of -2 mV already reads B > C in the two-low-wires state: the full comparator decides."""
    b = blocks()
    t = np.arange(0, 400e-12, 0.25e-12)
    ra, rb, rc = ramps(t, 100e-12, 130e-12)
    dec = model.decisions(b, ra, rb, rc, t, [0, 1], [0.0, 100e-12], [0.0, -2e-3, 0.0], lat=20e-12, onset=0.0)
    assert dec["half"][0] == -np.inf
    assert dec["decided"][0] == 0


def test_closed_eye_raises():
    b = blocks()
    t = np.arange(0, 400e-12, 0.25e-12)
    ra, rb, rc = ramps(t, 100e-12, 130e-12)
    with pytest.raises(ValueError):
        model.decisions(b, ra, rb * 0 + RS - 0.05, rc, t, [0, 1], [0.0, 100e-12], [0.0, 0.0, 0.0],
                        lat=20e-12, onset=0.0)


def test_away_switches_through_its_trip():
    """cca (C - A) ends at 0: with a trip of -4 mV it rises as A falls to within 4 mV of C."""
    b = blocks()
    t = np.arange(0, 400e-12, 0.25e-12)
    ra, rb, rc = ramps(t, 100e-12, 130e-12)
    dec = model.decisions(b, ra, rb, rc, t, [0, 1], [0.0, 100e-12], [0.0, 0.0, -4e-3], lat=20e-12, onset=0.0)
    t_x = 100e-12 + 30e-12 * (1 - 4e-3 / 0.15)
    assert dec["away"][0] == pytest.approx(t_x + model.cmp_delay(b, "away", "rise", 5e9, 4e-3), abs=0.3e-12)
    dec = model.decisions(b, ra, rb, rc, t, [0, 1], [0.0, 100e-12], [0.0, 0.0, 4e-3], lat=20e-12, onset=0.0)
    assert np.isnan(dec["away"][0])


# ---- walks, calibration, margin ----

def test_de_bruijn_and_walk():
    seq = model.de_bruijn(5)
    assert len(seq) == 32
    cyc = seq + seq[:4]
    assert len({tuple(cyc[i:i + 5]) for i in range(32)}) == 32
    assert model.walk([1, 1, 1, 0], 0) == [1, 2, 0, 2]


def test_symbol_times_duty_error():
    t = model.symbol_times(4, 2e-12)
    assert np.diff(t) == pytest.approx([model.UI + 1e-12, model.UI - 1e-12, model.UI + 1e-12])


def plan_count(outputs, stale=None, folder=None):
    """A test double of toril.rtlcal.run: toril.offset.calibrate() on each comparator's outputs, counting the
    plan's cycles (wait 8, three reads, 4 a step and 4 for the repeated read); the slowest comparator's."""
    codes, flags, cycles = [], [], []
    for row in outputs:
        seen = []

        def read(code, row=row, seen=seen):
            seen.append(code)
            return bool(row[code + offset.MAX_CODE])
        code, flag = offset.calibrate(read)
        codes.append(code)
        flags.append(flag)
        cycles.append(8 + offset.SETTLED_READS + 4 * (len(seen) - offset.SETTLED_READS))
    return {"cycles": int(max(cycles)), "codes": codes, "flags": flags}


def rows(b, raw):
    """Trip tables of comparators whose trip at code 0 is raw, on blocks()'s 1 mV trim."""
    return np.asarray(raw, float)[:, None] + np.asarray(b["cmp"]["transfer"])[None]


def test_calibration_cycles():
    """Trip -5.5 LSB: up from code 0, the first low read at code 6 (trip +0.5 LSB), read twice:
    8 + 3 + 4 x (5 codes + 2 reads at code 6) = 39 cycles; the residual +0.5 LSB."""
    b = blocks()
    trips = rows(b, [-5.5e-3])
    cal = plan_count(model.comparator_outputs(trips))
    assert cal == {"cycles": 39, "codes": [6], "flags": [False]}
    res = model.residuals({"full": trips, "half": trips}, cal["codes"])
    assert res["worst"][0] == pytest.approx(0.5e-3)
    cal = plan_count(model.comparator_outputs(rows(b, [80e-3])))
    assert cal["flags"] == [True] and cal["codes"] == [-63]


def test_calibration_groups_take_the_slowest():
    b = blocks()
    trips = rows(b, [-2.5e-3] * 23 + [-9.5e-3])
    cal = model.calibration(trips, plan_count)
    assert cal["cycles"] == 8 + 3 + 4 * (9 + 2)
    with pytest.raises(ValueError):
        model.calibration(trips[:10], plan_count)


def test_mismatch_sensitivity():
    body = ["N1 d g s b nmos_lvt nfin=2", "N2 d g s b nmos_lvt nfin=8"]
    b = blocks()
    del b["cmp"]["devices"]
    b["cmp"]["sensitivity"] = [1.0, -1.0]
    shift = offset.draw(body, 3)
    raw = model.mismatch(b, body, [3])
    assert raw[0] == pytest.approx(shift["N1"] - shift["N2"])
    b["cmp"]["sensitivity"] = [1.0]
    with pytest.raises(ValueError):
        model.mismatch(b, body, [3])


def test_unit_mismatch_moves_only_the_codes_that_switch_it_on():
    """Nu's shift moves the trip by +0.5 shift at codes +8..+63, by -0.5 shift at -63..-8, nowhere else; N1's
    shift moves every code alike."""
    b = blocks()
    shift = offset.draw(BODY, 5)
    trips = model.offsets(b, BODY, [5])
    for L in model.LEVELS:
        t = trips[L][0]
        expect = CODES * 1e-3 + shift["N1"] + np.where(CODES >= 8, 0.5, np.where(CODES <= -8, -0.5, 0.0)) * shift["Nu"]
        assert t == pytest.approx(expect, abs=1e-12)
    assert trips["raw"][0] == pytest.approx(shift["N1"])
    b["cmp"]["on"] = [[1.0 if c >= 16 else 0.0 for c in CODES]]     # on the positive side only, from 16
    t = model.offsets(b, BODY, [5])["full"][0]
    assert t[63 + 15] - t[63 + 14] == pytest.approx(1e-3)
    assert t[63 + 16] - t[63 + 15] == pytest.approx(1e-3 + 0.5 * shift["Nu"])
    assert t[63 - 16] == pytest.approx(-16e-3 + shift["N1"])


def test_common_mode_shift_gives_a_known_residual_at_the_half_crossing():
    """Trip -5.5 mV at vcal and the full crossing (offset_cal finds +6: residual +0.5 mV there); the half
    crossing's trip 2 mV higher and its trim 1.5 times as steep: 2 - 5.5 + 1.5 x 6 = +5.5 mV there."""
    b = blocks()
    b["cmp"].update(trim_tables(half_shift=2e-3, half_gain=1.5))
    b["cmp"]["trip_at"] = {L: {k: v - 5.5e-3 for k, v in e.items()} for L, e in b["cmp"]["trip_at"].items()}
    trips = model.offsets(b, BODY, [])
    assert trips["cal"].shape == (0, 127)
    nominal, _ = model.trip_model(b, ["N1", "Nu"])
    tables = {L: nominal[i][None] for i, L in enumerate(model.LEVELS)}
    cal = plan_count(model.comparator_outputs(tables["cal"]))
    assert cal["codes"] == [6]
    res = model.residuals(tables, cal["codes"])
    assert res["full"][0] == pytest.approx(0.5e-3)
    assert res["half"][0] == pytest.approx(5.5e-3)
    assert res["worst"][0] == pytest.approx(5.5e-3)


@pytest.mark.parametrize("full, half, worst", [(4e-3, -1e-3, 4e-3), (1e-3, -4e-3, -4e-3),
                                               (-3e-3, 2e-3, -3e-3), (2e-3, 3e-3, 3e-3)])
def test_residual_worst_of_the_two_crossings_either_order(full, half, worst):
    tables = {"full": np.full((1, 127), full), "half": np.full((1, 127), half)}
    assert model.residuals(tables, [0])["worst"][0] == pytest.approx(worst)


@pytest.mark.parametrize("garble", ["no_sens", "no_level", "nan", "short", "on_shape", "unknown_switched",
                                    "no_switched", "devices", "trim_stuck"])
def test_garbled_or_missing_trim_tables_raise(garble):
    b = blocks()
    c = b["cmp"]
    if garble == "no_sens":
        del c["sens_at"]
    elif garble == "no_level":
        del c["sens_at"]["half"]["pos"]
    elif garble == "nan":
        c["trip_at"]["cal"]["neg"] = float("nan")
    elif garble == "short":
        c["sens_at"]["cal"]["zero"] = [1.0]
    elif garble == "on_shape":
        c["on"] = [[1.0] * 126]
    elif garble == "unknown_switched":
        c["switched"] = ["Nx"]
    elif garble == "no_switched":
        c["switched"], c["on"] = [], []
    elif garble == "devices":
        c["devices"] = ["Nu", "N1"]
    elif garble == "trim_stuck":
        c["trip_at"]["full"]["pos"] = 0.5e-3
    with pytest.raises((KeyError, ValueError)):
        model.offsets(b, BODY, [1])
    if garble == "no_sens":
        with pytest.raises(KeyError):
            model.check(b)


def test_margin_terms_by_hand():
    """blocks(): hold = 50 - 25 - 5 = 20 ps; setup = 60 + 39 - 42 + 21 - 55 - 1 = 22 ps;
    divider = 60 + 39 - 42 - 19 - 12 = 26 ps."""
    rx = blocks()["rx"]
    t_short = 60e-12
    low = t_short + rx["rck_delay_min"] - rx["rck_delay_max"] - rx["rck_width_max"]
    hold, setup, divider = model.margin_terms(rx, t_short, low)
    assert hold == pytest.approx(20e-12)
    assert setup == pytest.approx(22e-12)
    assert divider == pytest.approx(26e-12)
    rx["sample_after_rdat_min"] = 23e-12          # measured per transition: 23 - 5 = 18 ps
    assert model.margin_terms(rx, t_short, low)[0] == pytest.approx(18e-12)


def test_hold_race_passes_and_fails_by_hand():
    rx = blocks()["rx"]
    # the shortest interval 56 ps, the hold needs a 40 ps win: 16 ps of room
    assert model.hold_race(rx, 56e-12) == pytest.approx(16e-12)
    # the old cell at ss_hot with doubled wires needed about 75 ps: the term goes negative and takes the margin
    rx["win_need"] = 75e-12
    race = model.hold_race(rx, 56e-12)
    assert race == pytest.approx(-19e-12)
    low = 56e-12 + rx["rck_delay_min"] - rx["rck_delay_max"] - rx["rck_width_max"]
    assert min(*model.margin_terms(rx, 56e-12, low), race) == race


def test_hold_race_missing_or_garbled_need_raises():
    b = blocks()
    del b["rx"]["win_need"]
    with pytest.raises(KeyError, match="win_need"):
        model.check(b)
    with pytest.raises(KeyError):
        model.hold_race(b["rx"], 56e-12)
    b = blocks()
    b["rx"]["win_need"] = float("nan")
    with pytest.raises(ValueError):
        model.check(b)


def test_shortest_interval():
    assert model.shortest(78e-12, 1e-12) == pytest.approx(77e-12 - 7.03 * math.sqrt(2) * 1e-12)


def test_intervals_pick_the_shortest_in_either_order():
    dec = {"k": np.arange(5), "decision": np.array([0.0, 80e-12, 150e-12, 240e-12, 300e-12])}
    iv, _ = model.intervals(dec, np.arange(5) * 78e-12, 0, 5)
    assert np.min(iv) == pytest.approx(60e-12)
    dec["decision"] = np.array([0.0, 60e-12, 150e-12, 240e-12, 320e-12])
    iv, _ = model.intervals(dec, np.arange(5) * 78e-12, 0, 5)
    assert np.min(iv) == pytest.approx(60e-12)


def test_bathtub_half_at_the_slack():
    x = np.array([30e-12, 40e-12])
    ber = model.bathtub([30e-12, 1.0], x)
    assert ber[0] == pytest.approx(0.25)          # one history at its slack (1/2), the other far (0)
    assert model.bathtub([30e-12], [30e-12 - 7.03 * math.sqrt(2) * 1e-12])[0] == pytest.approx(1.03e-12,
                                                                                                 rel=0.05)


# ---- a closed eye -----------------------------------------------------------------------------------

def test_closed_eye_gives_zero_interval(monkeypatch):
    def closed(*args, **kwargs):
        raise model.EyeClosed("transition 1 (B->C): cbc does not end on its new side: the eye is closed")
    monkeypatch.setattr(model, "decisions", closed)
    walk = dict(ra=None, rb=None, rc=None, t=None, states=None, times=None)
    t_det, ivs, is_closed = model.shortest_decision_or_closed({}, [walk], 0.1, 0.0, 0.0)
    assert is_closed and t_det == 0.0 and list(ivs) == [0.0]


def test_open_eye_keeps_its_interval(monkeypatch):
    monkeypatch.setattr(model, "shortest_decision", lambda *a: (61e-12, np.array([61e-12, 70e-12])))
    t_det, ivs, is_closed = model.shortest_decision_or_closed({}, [], 1e-3, 0.0, 0.0)
    assert not is_closed and t_det == 61e-12 and len(ivs) == 2


def test_other_errors_still_raise(monkeypatch):
    def broken(*args, **kwargs):
        raise ValueError("transition 3: window outside the waves")
    monkeypatch.setattr(model, "decisions", broken)
    walk = dict(ra=None, rb=None, rc=None, t=None, states=None, times=None)
    with pytest.raises(ValueError, match="outside the waves"):
        model.shortest_decision_or_closed({}, [walk], 0.1, 0.0, 0.0)


# ---- neighbours -------------------------------------------------------------------------------------

def scaled(resp, k):
    t, h, s = resp
    return t, k * h, k * s


def rc_resp(tau=30e-12, k=1.0, derivative=False):
    """k r P / (1 + jw tau), or its high-pass part k r P jw tau / (1 + jw tau)^2 (a coupling with no DC), as
    responses() gives them."""
    f = np.arange(0, model.F_NET + model.channel.DF / 2, model.channel.DF)
    jwt = 2j * np.pi * f * tau
    hf = (jwt / (1 + jwt) ** 2 if derivative else 1 / (1 + jwt))[:, None, None] * (k * R * model.projector())[None]
    return model.impulse_step(f, hf)


def test_superposition_of_two_aggressors(monkeypatch):
    """No delay and no bandwidth: the victim's pads carry r P (i_victim + 0.1 i_1 + 0.05 i_2)."""
    b = blocks()
    own = ideal_resp()
    monkeypatch.setattr(model, "bundle_responses", lambda *a, **k: {
        "own": own, "cross": [scaled(own, 0.1), scaled(own, 0.05)]})
    monkeypatch.setattr(model, "responses", lambda *a, **k: own)
    times = np.arange(4) * model.UI
    t = np.arange(-50e-12, 400e-12, 0.5e-12)
    victim, n1, n2 = [0, 1, 2, 0], [1, 2, 0, 1], [2, 0, 1, 2]
    ra, rb, rc, _ = model.model_for_lane(b, victim, times, t, [0.0] * 3, aggressors=[(times, n1), (times, n2)])
    at = np.searchsorted(t, 3 * model.UI + 40e-12)        # the last symbol settled (edges end at 30 ps)
    current = lambda q: np.where(np.arange(3) == q, 2e-3, -1e-3)          # noqa: E731
    want = RS + R * model.projector() @ (current(0) + 0.1 * current(1) + 0.05 * current(2))
    assert [ra[at], rb[at], rc[at]] == pytest.approx(list(want), abs=1e-6)
    alone = model.model_for_lane(b, victim, times, t, [0.0] * 3)
    assert alone[0][at] == pytest.approx(RS + R * (model.projector() @ current(0))[0], abs=1e-6)
    with pytest.raises(ValueError):
        model.model_for_lane(b, victim, times, t, [0.0] * 3, aggressors=[(times, n1)])


def no_dc(resp, k, lag=200e-12):
    """k (resp - resp delayed by lag): a coupling with no DC, as between lines of stitched grounds."""
    t, h, s = resp
    n = int(round(lag / model.DT))
    late = lambda x: np.concatenate([np.zeros((n,) + x.shape[1:]), x[:-n]])    # noqa: E731
    tt = np.arange(len(t) + n) * model.DT
    pad = lambda x: np.concatenate([x, np.repeat(x[-1:], n, axis=0)])         # noqa: E731
    return tt, k * (pad(h) - late(pad(h))), k * (pad(s) - late(pad(s)))


def test_peak_crosstalk_known_answer():
    """A coupling k r P with no bandwidth for 200 ps and none at DC: at any instant the difference carries
    k r di times the move of P i over the last 200 ps, at most 2 k r di (high wire from j+1 to j); three
    single-ended lines coupled k r I do the same on differences; a pad moves k r di in both."""
    b = blocks()
    di = 3e-3
    k = 0.02
    own = ideal_resp()
    tau, e = model.edge_table(b, no_dc(own, k))
    p = model.peak_table(tau, e, 0.0)
    assert np.max(p[0], axis=1) == pytest.approx([2 * k * R * di] * 3, rel=1e-3)
    assert np.max(p[1], axis=1) == pytest.approx([2 * k * R * di] * 3, rel=1e-3)
    t, h, s = own
    single = (t, 1.5 * np.eye(3)[None] * h[:, :1, :1], 1.5 * np.eye(3)[None] * s[:, :1, :1])      # r I
    tau, e = model.edge_table(b, no_dc(single, k), single_ended=True)
    assert np.max(model.peak_table(tau, e, 0.0)) == pytest.approx(2 * k * R * di, rel=1e-3)
    tau, e = model.edge_table(b, no_dc(single, k), single_ended=True, pads=True)
    assert np.max(model.peak_table(tau, e, 0.0)) == pytest.approx(k * R * di, rel=1e-3)
    tau, e = model.edge_table(b, no_dc(own, k), pads=True)
    assert np.max(model.peak_table(tau, e, 0.0)) == pytest.approx(k * R * di, rel=1e-3)


@pytest.mark.parametrize("k1, k2", [(0.02, 0.01), (0.01, 0.02)])
def test_both_neighbours_summed_in_either_order(k1, k2):
    b = blocks()
    own = ideal_resp()
    xt = model.crosstalk(b, {"cross": [no_dc(own, k1), no_dc(own, k2)]}, 50e-12)
    assert xt["per_cmp"] == pytest.approx([2 * (k1 + k2) * R * 3e-3] * 3, rel=1e-3)
    assert 0.0 <= xt["delta"] < model.UI


def test_spread_moves_each_crossing_by_spread_over_slope():
    """cbc's input rises at 5 V/ns through its trip: 5 mV of spread moves it 1 ps later or earlier."""
    b = blocks()
    t = np.arange(0, 400e-12, 0.25e-12)
    ra, rb, rc = ramps(t, 100e-12, 120e-12)
    args = (b, ra, rb, rc, t, [0, 1], [0.0, 100e-12], [0.0, 60e-3, 0.0])
    base = model.decisions(*args, lat=20e-12, onset=0.0)
    spread = np.full(3, 5e-3)
    late = model.decisions(*args, lat=20e-12, onset=0.0, spread=spread, late=1)
    early = model.decisions(*args, lat=20e-12, onset=0.0, spread=spread, late=-1)
    assert late["half"][0] - base["half"][0] == pytest.approx(1e-12, abs=0.05e-12)
    assert base["half"][0] - early["half"][0] == pytest.approx(1e-12, abs=0.05e-12)
    assert late["decision"][0] >= base["decision"][0] >= early["decision"][0]


def test_worst_stimulus_closes_the_eye_at_least_as_much_as_random(monkeypatch):
    """A victim with ISI (30 ps RC) and neighbours coupled through a high-pass term (3 % and 2 % of r): the
    stimulus's eye is at or below the eye with each of ten random neighbour patterns at the same phase, and below
    the victim's own."""
    b = blocks()
    own = rc_resp()
    monkeypatch.setattr(model, "bundle_responses", lambda *a, **k: {
        "own": own, "cross": [rc_resp(20e-12, 0.03, True), rc_resp(20e-12, 0.02, True)]})
    rng = np.random.default_rng(7)
    bits = [int(x) for x in rng.integers(0, 2, 120)]
    st = model.aggressor_stimulus(b, bits)
    assert len(st["bits"]) == 2 and all(len(x) == len(bits) for x in st["bits"])
    assert 0.0 <= st["delta_s"] < model.UI
    assert st["eye_mv"] < st["eye_alone_mv"] and st["xtalk_mv"] > 0
    states = np.array(model.walk(bits, 0))
    times = model.symbol_times(len(states), 0.0)
    t = np.arange(times[0] - 2 * model.UI, times[-1] + 5 * model.UI, model.DT)
    v = np.stack(model.waves(b, states, times, t, initial=0, resp=own))
    for seed in range(10):
        other = [[int(x) for x in rng.integers(0, 2, len(bits))] for _ in range(2)]
        x = sum(model.crosstalk_waves(b, model.walk(nb, 0), times + st["delta_s"], t, c, initial=0)
                for nb, c in zip(other, model.bundle_responses()["cross"]))
        eye = model.measure.eye_height(t, *(v + x), times, states, model.UI, latency_span=(0.0, 3 * model.UI))
        assert st["eye_mv"] <= eye["eye"] * 1e3 + 1e-6
    with pytest.raises(ValueError):
        model.aggressor_stimulus(b, [0, 1, 2])


def test_bundle_network_refuses_a_wrong_shape_or_layout(monkeypatch):
    b = blocks()
    f = np.array([1e9, 2e9])
    with pytest.raises(ValueError):
        model.bundle_admittance(b, f, layout="open")
    with pytest.raises(ValueError):
        model.bundle_admittance(b, f, arrangement="sideways")
    monkeypatch.setattr(model.channel, "bundle_y_matrix", lambda f, layout: np.zeros((len(f), 6, 6)), raising=False)
    with pytest.raises(ValueError):
        model.bundle_admittance(b, f)


def test_peak_table_equals_every_history_walked():
    """The dynamic programme's peak equals the largest crosstalk of a de Bruijn walk through every history of
    the edge's span, on all three wire assignments, up and down."""
    b = blocks()
    cross = rc_resp(20e-12, 0.03, True)
    tau, e = model.edge_table(b, cross)
    p = model.peak_table(tau, e, 0.0)
    order = int(math.ceil((tau[-1] - tau[0]) / model.UI)) + 2
    seq = model.de_bruijn(order)
    bits = seq[-order:] + seq + seq[:order]
    up, down = np.zeros(3), np.zeros(3)
    for start in range(3):
        states = model.walk(bits, start)
        times = model.symbol_times(len(states), 0.0)
        t = np.arange(times[order], times[order + len(seq)], model.DT)
        d = model.differences(model.crosstalk_waves(b, states, times, t, cross, initial=start))
        up, down = np.maximum(up, d.max(axis=1)), np.maximum(down, -d.min(axis=1))
    assert np.max(p[0], axis=1) == pytest.approx(up, rel=0.01)
    assert np.max(p[1], axis=1) == pytest.approx(down, rel=0.01)
