# ======================================================================================================
# test_offset.py: comparator offset measurement code
# ======================================================================================================
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from toril import offset

CASES = Path(__file__).resolve().parent / "cases"
HALF = 0.35
LOCK = 0.05


def trips():
    data = np.loadtxt(CASES / "offset_trips.txt")
    return data[:, 0].astype(int), data[:, 1:]


def reader(codes, column):
    table = dict(zip(codes, column))
    return lambda code: table[code] < 0


# ---- mismatch ----

def test_sigma_rule():
    assert offset.sigma_vt(2) == pytest.approx(12e-3)
    assert offset.sigma_vt(8) == pytest.approx(6e-3)
    assert offset.sigma_vt(1) == pytest.approx(12e-3 * math.sqrt(2))
    with pytest.raises(ValueError):
        offset.sigma_vt(0)


CELL = """.subckt unit a b c vdd vss
N1 a b vss vss nmos_lvt nfin=2
N2 c b vdd vdd pmos_slvt nfin=2 m=4 asej=1e-16
R1 a c 1k
N3 b b vss vss nmos_rvt nfin=1 nf=3
.ends unit
"""


def test_draw_is_seeded_and_scaled():
    _, body = offset.subckt(CELL, "unit")
    shift = offset.draw(body, 7)
    z = np.random.default_rng(7).standard_normal(3)
    assert list(shift) == ["N1", "N2", "N3"]
    assert shift["N1"] == pytest.approx(12e-3 * z[0])
    assert shift["N2"] == pytest.approx(6e-3 * z[1])
    assert shift["N3"] == pytest.approx(12e-3 * math.sqrt(2 / 3) * z[2])
    assert offset.draw(body, 7) == shift
    assert offset.draw(body, 8) != shift


def test_mismatched_copy():
    text = offset.mismatched(CELL, "unit", "unit_s1", 1)
    assert text.startswith(".subckt unit_s1 a b c vdd vss")
    assert text.count("delvtrand=") == 3
    assert "R1 a c 1k\n" in text
    with pytest.raises(ValueError):
        offset.mismatched(text, "unit_s1", "again", 1)
    with pytest.raises(ValueError):
        offset.subckt(CELL, "other")
    with pytest.raises(ValueError):
        offset.subckt(CELL.replace(".ends unit\n", ""), "unit")


NESTED = """.subckt inner a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2
.ends inner
.subckt outer a y vdd vss
x1 a m vdd vss inner
x2 m y vdd vss inner
Nk y a vss vss nmos_lvt nfin=4
.ends outer
.subckt top a y vdd vss
xo a y vdd vss outer
.ends top
"""


def test_mismatched_tree_copies_every_instance_with_its_own_seed():
    text = offset.mismatched_tree(NESTED, "outer", "outer_s1", 7)
    assert "x1 a m vdd vss outer_s1__x1" in text and "x2 m y vdd vss outer_s1__x2" in text
    assert text.count("delvtrand=") == 5
    first = offset.subckt(text, "outer_s1__x1")[1]
    second = offset.subckt(text, "outer_s1__x2")[1]
    assert first[0].split("delvtrand=")[1] != second[0].split("delvtrand=")[1]
    assert offset.draw(offset.subckt(NESTED, "inner")[1], 701)["Np"] == pytest.approx(
        float(first[0].split("delvtrand=")[1]))
    assert offset.subckt(text, "outer_s1")[1][-1].startswith("Nk y a vss vss nmos_lvt nfin=4 delvtrand=")
    # a cell of instances only is renamed, its instances copied
    top = offset.mismatched_tree(NESTED, "top", "top_s2", 3)
    assert "xo a y vdd vss top_s2__xo" in top and ".subckt top_s2__xo__x2 " in top
    assert top.count("delvtrand=") == 5
    with pytest.raises(ValueError):
        offset.mismatched_tree(NESTED.replace("x2 m y vdd vss inner", "x2 m y vdd vss nowhere"), "outer", "o", 1)
    with pytest.raises(ValueError):
        offset.mismatched_tree(NESTED.replace("x2 m y vdd vss inner", "x2 m y vdd vss inner w=2"), "outer", "o", 1)


def test_code_lines():
    assert offset.code_lines(0) == (0, 0, 0, 0, 0, 0, 0)
    assert offset.code_lines(-5) == (1, 0, 1, 0, 0, 0, 1)
    assert offset.code_lines(40) == (0, 0, 0, 1, 0, 1, 0)
    assert offset.code_lines(63) == (1, 1, 1, 1, 1, 1, 0)
    for bad in (64, -64, 2.5):
        with pytest.raises(ValueError):
            offset.code_lines(bad)


# ---- calibration search ----

def test_calibrate_known_codes():
    codes, t = trips()
    assert offset.calibrate(reader(codes, t[:, 0])) == (-5, False)
    assert offset.calibrate(reader(codes, t[:, 1])) == (8, False)


def test_calibrate_flags_end_of_range():
    codes, t = trips()
    assert offset.calibrate(reader(codes, t[:, 0] + 75)) == (-63, True)
    assert offset.calibrate(reader(codes, t[:, 1] - 80)) == (63, True)


def test_calibrate_needs_toggle_twice():
    calls = []

    def read(code):
        calls.append(code)
        if code == 3:
            return calls.count(3) != 1
        return code < 6

    assert offset.calibrate(read) == (6, False)
    assert calls.count(3) == 2


def test_calibrate_direction_by_majority():
    first = iter([True, False, True])

    def read(code):
        if code == 0:
            return next(first)
        return code < 2

    assert offset.calibrate(read) == (2, False)


# ---- figures ----

def test_trim_range_and_lsb():
    codes, t = trips()
    raw, top, bottom = t[63], t[-1], t[0]
    assert list(offset.trim_range(raw, top, bottom)) == pytest.approx([63.0, 75.6])
    assert list(offset.trim_range(raw[::-1], top[::-1], bottom[::-1])) == pytest.approx([75.6, 63.0])
    assert list(offset.lsb(top, bottom)) == pytest.approx([1.0, 151.8 / 126])
    assert offset.trim_range([0.0], [-10.0], [-40.0])[0] == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        offset.lsb([-60.0], [60.0])
    with pytest.raises(ValueError):
        offset.trim_range([0.0, np.nan], [60.0, 60.0], [-60.0, -60.0])


def test_last_step():
    step = offset.last_step([-6, 8, 0], [-1.0, 1.2, 0.3], [0.0, -0.6, 0.3])
    assert step[0] == pytest.approx(1.0)
    assert step[1] == pytest.approx(1.8)
    assert np.isnan(step[2])


def test_worst_abs_either_order():
    assert offset.worst_abs([2.0, -3.0, 1.0]) == (-3.0, 1)
    assert offset.worst_abs([-3.0, 2.0, 1.0]) == (-3.0, 0)
    assert offset.worst_abs([1.0, 4.0, -3.0]) == (4.0, 1)
    with pytest.raises(ValueError):
        offset.worst_abs([])
    with pytest.raises(ValueError):
        offset.worst_abs([1.0, float("nan")])


# ---- bench log ----

def test_parse_log_and_replay():
    log = (CASES / "offset_log.txt").read_text()
    reads, t, codes = offset.parse_log(log, 2, ["raw_full", "res_full"], HALF, LOCK)
    assert list(t["raw_full"]) == [1.5, -2.6]
    assert list(t["res_full"]) == [-0.4, 0.7]
    assert list(codes["res_full"]) == [-1, 3]
    found, flags = offset.replay(reads, 2, "on")
    assert list(found) == [-1, 3]
    assert not flags.any()
    assert reads[(2, "off")] == {0: True, 2: True, 3: True}


@pytest.mark.parametrize("case", ["offset_log_garbled.txt", "offset_log_missing.txt", "offset_log_unlocked.txt"])
def test_parse_log_rejects(case):
    log = (CASES / case).read_text()
    with pytest.raises(ValueError):
        offset.parse_log(log, 2, ["raw_full", "res_full"], HALF, LOCK)


def test_replay_needs_every_read():
    log = (CASES / "offset_log.txt").read_text().replace("read 2 on 2 1\n", "")
    reads, _, _ = offset.parse_log(log, 2, ["raw_full"], HALF, LOCK)
    with pytest.raises(ValueError):
        offset.replay(reads, 2, "on")
    with pytest.raises(ValueError):
        offset.replay(reads, 3, "on")


def test_far_end_off():
    log = (CASES / "offset_log.txt").read_text()
    reads, _, _ = offset.parse_log(log, 2, ["raw_full"], HALF, LOCK)
    found, _ = offset.replay(reads, 2, "on")
    off_found, differ = offset.far_end_off(reads, 2, found)
    assert list(off_found) == [-1, 4]
    assert differ == 1
    assert list(off_found - found) == [0, 1]
    with pytest.raises(ValueError):
        offset.far_end_off(reads, 2, found[::-1][:1])
    bare = offset.parse_log(log.replace("read 2 rerun 3 1\n", ""), 2, ["raw_full"], HALF, LOCK)[0]
    with pytest.raises(ValueError):
        offset.far_end_off(bare, 2, found)
    unrun = {key: value for key, value in reads.items() if key[1] != "rerun"}
    with pytest.raises(ValueError):
        offset.far_end_off(unrun, 2, found)


def test_parse_log_ramps():
    log = (CASES / "offset_log_ramp.txt").read_text()
    _, t, codes = offset.parse_log(log, 2, ["raw_full"], HALF, LOCK, ramps=["res_full", "top"])
    assert list(t["res_full"]) == [0.5, 0.6]
    assert list(t["top"]) == [67.0, 63.5]
    assert list(t["raw_full"]) == [1.5, -2.6]
    assert list(codes["res_full"]) == [-8, 3]
    _, t, _ = offset.parse_log(log, 1, [], HALF, LOCK, ramps=["drift_full"])
    assert list(t["drift_full"]) == [6.0]
    with pytest.raises(ValueError):
        offset.parse_log(log, 2, [], HALF, LOCK, ramps=["drift_full"])


@pytest.mark.parametrize("case", ["offset_log_ramp_crossed.txt", "offset_log_ramp_spread.txt"])
def test_parse_log_rejects_ramps(case):
    log = (CASES / case).read_text()
    with pytest.raises(ValueError):
        offset.parse_log(log, 2, [], HALF, LOCK, ramps=["res_full", "top"])


def test_decided_and_direction():
    assert offset.decided({0: False, -1: False, -2: True})
    assert not offset.decided({0: False, -1: False, -2: False})
    assert not offset.decided({0: True, -1: True})
    assert offset.decided({0: True, **{c: True for c in range(1, 64)}})
    assert offset.search_step({0: True, 1: False}) == 1
    assert offset.search_step({0: False, -1: True}) == -1
    with pytest.raises(ValueError):
        offset.search_step({1: True})


def test_missing_ramps_and_their_lines():
    log = (CASES / "offset_log_ramp.txt").read_text()
    assert offset.missing(log, 2, ["res_full", "top"]) == []
    assert offset.missing(log, 2, ["res_full", "drift_full"]) == [2]
    cut = log.replace("ramp 1 top 70.0 64.0 63", "ramp 1 top 70.0  63")
    assert offset.missing(cut, 2, ["res_full", "top"]) == [1]
    assert offset.missing(log.replace("64.0", "nan"), 2, ["top"]) == [1]
    assert offset.of_samples("ramp 2 top 66.0 61.0 63", [2])
    assert not offset.of_samples("ramp 2 top 66.0 61.0 63", [1])
    assert offset.of_samples("read 1 on 0 1", [1])
    assert not offset.of_samples("vcal_v = 0.2", [1])


# ---- a comparator beyond the trim range ----
# offset_log_flagged.txt: sample 1 trimmed to -1; sample 2 (raw -90 mV) high at every code, flagged at +63;
# sample 3 (raw +85 mV) low at every code, flagged at -63. Trip points in mV, each ramp's the mean of its two.

TAGS = ["res_full", "res_half", "before", "top", "bottom", "drift_full", "drift_half"]


def flagged_run(log):
    reads, t, codes = offset.parse_log(log, 3, ["raw_full", "raw_half"], HALF, LOCK, ramps=TAGS)
    found, flags = offset.replay(reads, 3, "on")
    drifted = np.concatenate([t["drift_full"], t["drift_half"]])
    return reads, t, codes, found, flags, offset.figures(t["raw_full"], t["raw_half"], t, found, flags, drifted)


def relabel(log, order):
    """The log with sample k renamed order[k - 1]."""
    return re.sub(r"^(read|trip|ramp) (\d+) ", lambda m: f"{m.group(1)} {order[int(m.group(2)) - 1]} ", log,
                  flags=re.M)


def test_flagged_sample_kept_at_end_code():
    reads, t, codes, found, flags, fig = flagged_run((CASES / "offset_log_flagged.txt").read_text())
    assert list(found) == [-1, 63, -63]
    assert list(flags) == [False, True, True]
    assert list(codes["res_full"]) == list(found)
    assert list(offset.flagged_ends(found, flags)) == [63, -63]
    assert list(t["res_full"]) == pytest.approx([-0.2, -30.0, 23.0])
    assert list(t["res_half"]) == pytest.approx([0.5, -29.0, 24.0])
    off_found, differ = offset.far_end_off(reads, 3, found)
    assert list(off_found) == [-1, 63, -63]
    assert differ == 0


def test_flagged_figures():
    *_, fig = flagged_run((CASES / "offset_log_flagged.txt").read_text())
    assert fig["cal_flagged"] == 2
    assert fig["cal_code_max"] == 63
    assert fig["residual_offset_mv"] == pytest.approx(30.0)
    assert fig["residual_full_mv"] == pytest.approx(30.0)
    assert fig["residual_half_mv"] == pytest.approx(29.0)
    assert fig["residual_drift_mv"] == pytest.approx(30.0)
    assert fig["raw_offset_mv"] == pytest.approx(90.0)
    assert fig["trim_range_mv"] == pytest.approx(59.0)
    assert fig["trim_lsb_mean_mv"] == pytest.approx(361 / 378)
    assert fig["dac_step_error_mv"] == pytest.approx(1.2 - 119 / 126)
    assert fig["dac_step_max_mv"] == pytest.approx(1.2)
    sigma = np.std([1.5, -90.0, 85.0])
    assert fig["raw_offset_sigma_mv"] == pytest.approx(sigma)
    assert fig["trim_range_sigma"] == pytest.approx(59.0 / sigma)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_flagged_residual_is_the_worst_in_any_order(order):
    log = relabel((CASES / "offset_log_flagged.txt").read_text(), order)
    _, t, _, found, flags, fig = flagged_run(log)
    value, k = offset.worst_abs(t["res_full"])
    assert (value, found[k], bool(flags[k])) == (-30.0, 63, True)
    assert fig["residual_offset_mv"] == pytest.approx(30.0)
    assert fig["cal_flagged"] == 2


def test_off_codes_within_range():
    assert offset.off_codes(-63) == [-63]
    assert offset.off_codes(63) == [62, 63]
    assert offset.off_codes(0) == [-1]
    assert offset.off_codes(1) == [1]
    assert offset.off_codes(-5) == [-6, -5]


@pytest.mark.parametrize("cut", ["ramp 2 res_half -28.0 -30.0 63\n", "ramp 3 drift_half 31.0 29.0 -63\n",
                                 "trip 2 raw_half -89.0 0.3497 0\n"])
def test_flagged_sample_missing_figure_fails(cut):
    log = (CASES / "offset_log_flagged.txt").read_text()
    assert cut in log
    with pytest.raises(ValueError):
        flagged_run(log.replace(cut, ""))


def test_flagged_sample_garbled_or_short_fails():
    log = (CASES / "offset_log_flagged.txt").read_text()
    with pytest.raises(ValueError):
        flagged_run(log.replace("ramp 2 res_full -29.0 -31.0 63", "ramp 2 res_full -29.0 -3l.0 63"))
    with pytest.raises(ValueError):
        flagged_run(log.replace("read 3 on -63 0\n", ""))
    with pytest.raises(ValueError):
        offset.flagged_ends([-1, 62, -63], [False, True, True])
    with pytest.raises(ValueError):
        offset.flagged_ends([-1, 63], [False, True, True])


# ---- the two dies on separate supplies (bench/offset.py, by hand) ----

def bench():
    spec = importlib.util.spec_from_file_location("bench_offset", CASES.parent.parent / "bench" / "offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_crossing_levels_follow_vdd_tx(tmp_path, monkeypatch):
    b = bench()
    seen = {}

    def measure(run, body, n, levels, vdd, other, header, forced=None):
        seen.update(levels=levels, vdd=vdd, header=header)
        raise RuntimeError("stopped before ngspice")

    monkeypatch.setattr(b, "measure", measure)
    # rs = 0.32 vdd_tx + 5 mV, full rs + 25 mV, half rs - 50 mV (rfac 1); no --vdd-tx: the corner's 0.70 V
    for vdd_tx, full, half in ((0.735, 0.2652, 0.1902), (0.665, 0.2428, 0.1678), (None, 0.254, 0.179)):
        seen.clear()
        argv = ["--corner", "tt", "--samples", "2", "--out", str(tmp_path / "run"), "--vdd-rx", "0.665"]
        assert b.main(argv + (["--vdd-tx", str(vdd_tx)] if vdd_tx else [])) == 1
        assert seen["levels"]["full"] == pytest.approx(full)
        assert seen["levels"]["half"] == pytest.approx(half)
        assert seen["vdd"] == pytest.approx(0.665)
        assert re.findall(r"^\.param vdd=.*$", seen["header"], re.M) == [".param vdd=0.665"]
        assert re.search(r"^\.temp 25$", seen["header"], re.M)
    assert b.crossing_levels(0.735, 1.0)["full"] == pytest.approx(0.2652)


@pytest.mark.parametrize("bad", ["0.8", "0.6", "0.7V", "", "nan"])
def test_bad_supply_fails(bad, tmp_path):
    b = bench()
    for option in ("--vdd-tx", "--vdd-rx"):
        with pytest.raises(SystemExit) as stop:
            b.main(["--corner", "tt", "--samples", "2", "--out", str(tmp_path / "run"), option, bad])
        assert stop.value.code == 2
    with pytest.raises(ValueError):
        b.header_at("* tt\n.temp 25\n", 0.7)


# ---- the bench's operating points and calibration transient (bench/offset.py) ----

def test_predicted_toggle_both_directions():
    b = bench()
    # trip point at vcal -5.5 mV at code 0 and +2.5 mV at code 8: 1 mV a code, 0 crossed at 5.5, first above at 6
    assert b.predicted_toggle(-5.5, 2.5, 8) == (1, 6)
    # twice the step: crossed at 2.75
    assert b.predicted_toggle(-5.5, 10.5, 8) == (1, 3)
    # above 0 at code 0: the search goes down, to the first code below 0 (-5.5 crossed, -6 the first below)
    assert b.predicted_toggle(5.5, -2.5, -8) == (-1, -6)
    assert b.predicted_toggle(5.5, -10.5, -8) == (-1, -3)
    # within a code of 0: the first code in the direction
    assert b.predicted_toggle(-0.2, 7.8, 8) == (1, 1)
    assert b.predicted_toggle(0.2, -7.8, -8) == (-1, -1)
    # beyond the range, and a trim that moves the wrong way: the end code
    assert b.predicted_toggle(-100.0, -92.0, 8) == (1, 63)
    assert b.predicted_toggle(-5.0, -13.0, 8) == (1, 63)
    assert b.predicted_toggle(5.0, 13.0, -8) == (-1, -63)


def test_place_code():
    b = bench()
    assert b.place_code(-20.4, 1.02) == 20
    assert b.place_code(20.4, 1.02) == -20
    assert b.place_code(-1.0, 1.0) == b.PREDICT_LEAST
    assert b.place_code(1.0, 1.0) == -b.PREDICT_LEAST
    assert b.place_code(-500.0, 1.0) == 63


def reads_of(control):
    """(state, code, read time) of each read line of a control block, in order."""
    at = {m.group(1): float(m.group(2)) for m in re.finditer(r"meas tran (r\d+) find v\(out\) at=(\S+)", "\n".join(control))}
    out = []
    for line in control:
        m = re.match(r'echo "read \d+ (\w+) (-?\d+) \$&lv(\d+)"', line)
        if m:
            out.append((m.group(1), int(m.group(2)), at[f"r{m.group(3)}"]))
    return out


def test_calibration_reads_in_order():
    b = bench()
    levels = b.crossing_levels(0.7, 1.0)
    up = reads_of(b.calibration(1, 1, 5, levels, 0.7))
    assert [(s, c) for s, c, _ in up] == [("on", c) for c in range(0, 7)]
    gaps = [round((t1 - t0) * 1e12) for (_, _, t0), (_, _, t1) in zip(up, up[1:])]
    # 0.2 ns slots (plus the 20 ps edge) far from the toggle, 0.5 ns from four codes before it on
    assert gaps == [520] * 6
    gaps = [round((t1 - t0) * 1e12) for (_, _, t0), (_, _, t1) in
            zip(*(lambda r: (r, r[1:]))(reads_of(b.calibration(1, 1, 9, levels, 0.7))))]
    assert gaps == [220] * 4 + [520] * 6
    assert up[0][2] == pytest.approx(b.EDGE + b.FIRST)
    down = reads_of(b.calibration(1, -1, -2, levels, 0.7))
    assert [(s, c) for s, c, _ in down] == [("on", 0), ("on", -1), ("on", -2), ("on", -3)]
    # at the end of the range the search stops at the end code
    end = reads_of(b.calibration(1, 1, 63, levels, 0.7))
    assert end[-1][:2] == ("on", 63) and len(end) == 64


def test_calibration_pads_stay_driven():
    b = bench()
    levels = b.crossing_levels(0.7, 1.0)
    control = b.calibration(1, 1, 4, levels, 0.7)
    for source, level in (("vcm", levels["full"]), ("vcalc", 0.7), ("vdif", 0.0)):
        pwl = next(line for line in control if line.startswith(f"alter @{source}[pwl]"))
        values = [float(v) for v in pwl.split("= [")[1].split("]")[0].split()[1::2]]
        assert values[-1] == pytest.approx(level)
        assert len({round(v, 9) for v in values[2:]}) == 1


def test_off_reads_at_the_codes_found():
    b = bench()
    levels = b.crossing_levels(0.7, 1.0)
    for found, codes in ((5, [0, 4, 5]), (-5, [0, -6, -5]), (1, [0, 1]), (0, [0, -1]), (-63, [0, -63])):
        got = reads_of(b.off_reads(1, found, levels, 0.7))
        assert [(s, c) for s, c, _ in got] == [("off", c) for c in codes]
    control = b.off_reads(1, 5, levels, 0.7)
    pwl = next(line for line in control if line.startswith("alter @vcm[pwl]"))
    assert float(pwl.split("= [")[1].split("]")[0].split()[-1]) == 0.0
    # a jump from code 0 to 4 waits for the bias line, the next code one slot
    got = reads_of(control)
    assert got[1][2] - got[0][2] == pytest.approx(b.EDGE + b.SETTLE_JUMP)
    assert got[2][2] - got[1][2] == pytest.approx(b.EDGE + b.SLOT)


def test_servo_points_and_marker():
    b = bench()
    levels = dict(b.crossing_levels(0.7, 1.0), vcal=0.2165)
    lines = b.servo(7, -12, [("res_full", "full"), ("res_half", "half")], levels, 0.7)
    text = "\n".join(lines)
    assert text.count("\nop\n") == 2
    assert 'echo "trip 7 res_full $&tv $&ov -12"' in lines and 'echo "trip 7 res_half $&tv $&ov -12"' in lines
    assert lines[-1] == 'echo "sample_end 7 1"'
    assert f"alter vgain dc = {b.SERVO_GAIN}" in lines
    # code -12: sgn and trim2, trim3 high
    assert "alter @vsg[pwl] = [ 0 0.7 1 0.7 ]" in lines and "alter @vt3[pwl] = [ 0 0.7 1 0.7 ]" in lines
    assert "alter @vt0[pwl] = [ 0 0 1 0 ]" in lines
    cms = [line for line in lines if line.startswith("alter @vcm")]
    assert cms == [f"alter @vcm[pwl] = [ 0 {levels['full']:.6g} 1 {levels['full']:.6g} ]",
                   f"alter @vcm[pwl] = [ 0 {levels['half']:.6g} 1 {levels['half']:.6g} ]"]


def test_stair_dumps(tmp_path):
    b = bench()
    # columns: time, then one a node; the dump of a code is the last row at or before its time
    rows = [[0.0, 0.0, 0.7], [1e-10, 0.1, 0.6], [2e-10, 0.2, 0.5], [3e-10, 0.3, 0.4]]
    path = tmp_path / "stair.txt"
    path.write_text("\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")
    got = b.stair_values(path, ["a", "b"], {0: 1e-10, 5: 2.5e-10, -5: 3e-10, 9: 4e-10})
    assert got == {0: {"a": 0.1, "b": 0.6}, 5: {"a": 0.2, "b": 0.5}, -5: {"a": 0.3, "b": 0.4}}
    with pytest.raises(RuntimeError):
        b.stair_values(path, ["a"], {0: 1e-10})
    path.write_text("0 0.1 0.2\n1e-10 nan\n")
    with pytest.raises(ValueError):
        b.stair_values(path, ["a", "b"], {0: 1e-10})


def test_stair_visits_each_code_once():
    b = bench()
    control, at = b.stair([-3, 5, 63, 0, 5], ["out", "z"], b.crossing_levels(0.7, 1.0), 0.7)
    assert list(at) == [0, 5, 63, -3]
    assert all(t1 - t0 == pytest.approx(b.EDGE + b.STAIR) for t0, t1 in zip(list(at.values())[1:], list(at.values())[2:]))
    assert "wrdata stair.txt v(out) v(z)" in control


def test_composed_nodeset():
    b = bench()
    start = {"out": 0.0, "d1": 0.30, "t1b": 0.7, "u1a": 0.678}
    servo = {"out": 0.35, "d1": 0.27, "t1b": 0.7, "u1a": 0.678}
    at_code = {"out": 0.02, "d1": 0.31, "t1b": 0.0, "u1a": 0.70}
    # out and d1 move from the start state to the servo state: analog, the servo's; the others the code's
    assert b.composed(at_code, start, servo) == {"out": 0.35, "d1": 0.27, "t1b": 0.0, "u1a": 0.70}
    assert b.nodeset({"out": 0.35, "xc.d1": 0.27}) == ".nodeset v(out)=0.35 v(xc.d1)=0.27\n"


def write_log(folder, name, text):
    (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / name / "run.log").write_text(text + "offset_run_done = 1\n")


def test_servo_points_lock_and_fallback(tmp_path):
    b = bench()
    run = b.Runner(tmp_path, "", "", analyse_only=True)
    wanted = {5: {1: [("res_full", "full")], 2: [("res_full", "full")], 3: [("res_full", "full")]}}

    def points():
        return run.points("res", wanted, lambda k, code, pts: [], lambda code: "", "", None, HALF)
    # sample 2's out sits 0.1 V from vdd / 2 (not locked), sample 3's value is garbled: both run again
    write_log(tmp_path, "res_p5", "sample_begin 1\ntrip 1 res_full 0.5 0.351 5\nsample_end 1 1\n"
                                  "sample_begin 2\ntrip 2 res_full 0.7 0.45 5\nsample_end 2 1\n"
                                  "sample_begin 3\ntrip 3 res_full 0.6x 0.35 5\nsample_end 3 1\n")
    write_log(tmp_path, "res_fallback", "sample_begin 2\ntrip 2 res_full 0.8 0.349 5\nsample_end 2 1\n"
                                        "sample_begin 3\ntrip 3 res_full -0.9 0.352 5\nsample_end 3 1\n")
    text, again = points()
    assert again == 2
    _, t, codes = offset.parse_log(text, 3, ["res_full"], HALF, LOCK)
    assert list(t["res_full"]) == [0.5, 0.8, -0.9]
    assert list(codes["res_full"]) == [5, 5, 5]
    # a sample that does not lock in the fallback either fails the run
    write_log(tmp_path, "res_fallback", "sample_begin 2\ntrip 2 res_full 0.8 0.349 5\nsample_end 2 1\n"
                                        "sample_begin 3\ntrip 3 res_full -0.9 0.452 5\nsample_end 3 1\n")
    with pytest.raises(RuntimeError):
        points()
    # a run that printed nothing goes to the fallback too
    write_log(tmp_path, "res_p5", "")
    write_log(tmp_path, "res_fallback", "".join(f"sample_begin {k}\ntrip {k} res_full 0.{k} 0.35 5\nsample_end {k} 1\n"
                                                for k in (1, 2, 3)))
    assert points()[1] == 3
