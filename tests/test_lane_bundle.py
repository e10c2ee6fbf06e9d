# ======================================================================================================
# test_lane_bundle.py: the lane deck's supplies and neighbours (bench/lane.py), without ngspice
# ======================================================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402

CODES = {"cab": 0, "cbc": 0, "cca": 0}
BITS = lane.prbs.prbs7(32)


def nb(arrangement):
    return dict(lane.stand_in_stimulus(BITS), arrangement=arrangement, stand_in_channel=True)


def elements(text):
    """{element name: its node tokens} of the deck's top-level lines."""
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "VRXCBIL":
            out[tok[0]] = tok[1:]
    return out


# ---- supplies ----------------------------------------------------------------------------------------

def test_victim_branch_alone_measures_its_own_grid():
    e = elements("\n".join(lane.supplies()))
    for die in ("tx", "rx"):
        assert e[f"Vdd_{die}"][:2] == [f"vsrc_{die}", "0"]
        assert e[f"Xsup_{die}"] == [f"vsrc_{die}", f"vdie_{die}", "die_supply"]
        assert e[f"Vi_{die}"][:2] == [f"vbr_{die}", f"vdie_{die}"]
        assert e[f"Xgrid_{die}"] == [f"vbr_{die}", f"vdd_{die}", "lane_grid"]


def test_neighbour_branches_leave_the_die_node_beside_the_victim():
    e = elements("\n".join(lane.supplies(branches={"tx": ["n1", "n2"]})))
    for n in ("n1", "n2"):
        # their own grid from the die node itself, never through the victim's measuring source
        assert e[f"Xgrid_tx_{n}"] == ["vdie_tx", f"vdd_tx_{n}", "lane_grid"]
    assert not any(k.startswith("Xgrid_rx_") for k in e)


def test_given_supply_is_the_source_voltage():
    text = "\n".join(lane.supplies(0.735, 0.665))
    assert ".param vdd_tx=0.735" in text and ".param vdd_rx=0.665" in text


def test_supply_fixture_has_its_subcircuits():
    text = (lane.ROOT / lane.SUPPLY).read_text()
    assert re.search(r"(?m)^\.subckt die_supply src die$", text)
    assert re.search(r"(?m)^\.subckt lane_grid die vdd$", text)


# ---- neighbours --------------------------------------------------------------------------------------

@pytest.mark.parametrize("arrangement, send, end, die, term_die", [
    ("fext", "p1a p1b p1c", "r1a r1b r1c", "tx", "rx"),
    ("next", "r1a r1b r1c", "p1a p1b p1c", "rx", "tx")])
def test_bundle_wiring(arrangement, send, end, die, term_die):
    b = lane.bundle_of(arrangement)
    assert b["branches"] == {die: ["n1", "n2"]}
    assert any(line.startswith("xn1 ") and f" {send} tx" in line for line in b["lines"])
    assert any(line.startswith("xt1 ") and f" {end} rs1 term" in line for line in b["lines"])
    assert b["nets"].endswith(f"vdie_{term_die}")
    assert len(b["ports"].split()) == len(b["nets"].split())


def test_tagged_sources_are_each_neighbours_own():
    lines = lane._tagged(lane.txbench.clock_sources("vdd_tx") + lane.txbench.data_sources(BITS, "vdd_tx"), "n1")
    e = elements("\n".join(lines))
    assert "Bn1_sck6g4i" in e and e["Rn1_sck6g4i"][:2] == ["n1_sck6g4i", "n1_ck6g4i"]
    assert e["Rn1_d0"][:2] == ["n1_sd0", "n1_d0"]
    assert all(node == "0" or node.startswith("n1_") for nodes in e.values() for node in nodes[:2])


def test_deck_with_neighbours():
    text = lane.deck(BITS, 5e-9, CODES, nb=nb("fext"))
    assert len(re.findall(r"(?m)^x(n1|n2) .* tx$", text)) == 2
    assert re.search(r"(?m)^xlane .* lane_bundle$", text)
    assert "v(xlane.xn2.sc)" in text and "i(vi_tx)" in text
    # the neighbours' clocks start delta after the victim's (ck6g4i's first ramp at T0)
    delta = nb("fext")["delta_s"]
    assert f"time < {(lane.T0 + delta) * 1e12:.3f}p" in text
    alone = lane.deck(BITS, 5e-9, CODES)
    assert re.search(r"(?m)^xlane .* lane$", alone) and "xn1" not in alone


def test_quiet_is_the_fext_deck_with_the_neighbours_held_in_reset():
    fext, quiet = lane.deck(BITS, 5e-9, CODES, nb=nb("fext")), lane.deck(BITS, 5e-9, CODES, nb=nb("quiet"))
    e = elements(quiet)
    for n in lane.NEIGHBOURS:
        # reset high for the whole run, clocks low through their 50 ohm, the data on the first word: no source moves
        assert e[f"V{n}_txrst"] == [f"{n}_tx_rst", "0", "{vdd_tx}"]
        assert all(e[f"R{n}_s{c}"][:2] == [f"{n}_{c}", "0"] for c in ("ck1g6i", "ck3g2i", "ck6g4i"))
        assert not any(k.startswith(f"B{n}_") for k in e)
    assert not any(re.match(r"[VBRI]n[12]_", line) and re.search(r"time|pwl", line) for line in quiet.splitlines())
    # everything else is the FEXT deck's: the bundle, the neighbours' supply branches, the victim's sources
    rest = [line for line in quiet.splitlines() if not re.match(r"[VBR]n[12]_", line)]
    assert rest == [line for line in fext.splitlines() if not re.match(r"[VBR]n[12]_", line)]
    assert lane.prerun_deck(BITS, CODES, nb=nb("quiet")) == lane.prerun_deck(BITS, CODES, nb=nb("fext"))


def test_quiet_neighbours_must_hold_state_a():
    t = np.arange(0, 0.8e-9 + 34 * lane.UI, 1e-12)
    bits = lane.prbs.prbs7(36)
    held = {f"{n}_s{w}": np.full_like(t, 0.7 if w == "a" else 0.0) for n in lane.NEIGHBOURS for w in "abc"}
    w = {**encoder_waves(t, bits, 0.7), **held}
    out = lane._neighbours(t, w, 0.7, dict(nb("quiet"), bits=[bits, bits]), bits)
    assert out["n1_held_errors"] == out["n2_held_errors"] == out["victim_symbol_errors"] == 0
    assert "n1_symbols" not in out
    w.update(encoder_waves(t, bits, 0.7, 0.84e-9, "n2_"))
    with pytest.raises(RuntimeError, match="left state A"):
        lane._neighbours(t, w, 0.7, dict(nb("quiet"), bits=[bits, bits]), bits)


def test_prerun_with_neighbours_names_them_as_the_lane():
    text = lane.prerun_deck(BITS, CODES, nb=nb("next"))
    assert re.search(r"(?m)^xn1 vdd_n1 .* r1a r1b r1c tx$", text)
    assert "Vn1_txrst n1_tx_rst 0 {vdd_rx}" in text


def test_stand_in_is_named():
    s = lane.stand_in_stimulus(BITS)
    assert s["stand_in"] and len(s["bits"]) == 2 and all(len(b) == len(BITS) for b in s["bits"])
    assert not np.array_equal(s["bits"][0], BITS)


def encoder_waves(t, bits, vdd, t0=0.8e-9, prefix=""):
    """One-hot encoder outputs for bits walked from state A, symbol k (bit ENC_SKIP + k) from t0 + k UI."""
    states = np.asarray(lane.model.walk([int(b) for b in bits[lane.ENC_SKIP:]], 0))
    k = np.clip(np.floor((t - t0) / lane.UI).astype(int), -1, len(states) - 1)
    now = np.where(k < 0, 0, states[np.maximum(k, 0)])
    return {f"{prefix}s{w}": vdd * (now == j) for j, w in enumerate("abc")}


def test_neighbours_send_their_bits():
    t = np.arange(0, 0.8e-9 + 34 * lane.UI, 1e-12)
    bits = lane.prbs.prbs7(36)
    mine = dict(lane.stand_in_stimulus(bits), arrangement="fext")
    w = {**encoder_waves(t, bits, 0.7), **encoder_waves(t, mine["bits"][0], 0.7, 0.84e-9, "n1_"),
         **encoder_waves(t, mine["bits"][1], 0.7, 0.84e-9, "n2_")}
    out = lane._neighbours(t, w, 0.7, mine, bits)
    assert out["n1_symbol_errors"] == out["n2_symbol_errors"] == out["victim_symbol_errors"] == 0
    assert out["n2_symbols"] == 34
    # a neighbour that sent the victim's bits instead of its own
    w.update(encoder_waves(t, bits, 0.7, 0.84e-9, "n2_"))
    with pytest.raises(RuntimeError, match="did not send"):
        lane._neighbours(t, w, 0.7, mine, bits)
    # a neighbour stuck in state A
    w.update({"n2_sa": np.full_like(t, 0.7), "n2_sb": 0 * t, "n2_sc": 0 * t})
    with pytest.raises(RuntimeError, match="no symbol"):
        lane._neighbours(t, w, 0.7, mine, bits)


def test_xtalk_compare():
    import lane_xtalk
    t = np.arange(0, 0.8e-9 + 60 * lane.UI, 0.5e-12)
    w = encoder_waves(t, lane.prbs.prbs7(62), 0.7)
    w.update({r: 0.15 + 0.1 * w[s] / 0.7 for r, s in (("ra", "sa"), ("rb", "sb"), ("rc", "sc"))})
    w.update(vdd_tx=np.full_like(t, 0.697), vdd_rx=np.full_like(t, 0.698))
    among = dict(w, ra=w["ra"] + 1e-3, vdd_tx=w["vdd_tx"] - 2e-4)
    out = lane_xtalk.compare((t, w), (t, among), 0.7)
    assert out["ab_anywhere_mv"] == pytest.approx(1.0) and out["ca_sampling_mv"] == pytest.approx(1.0)
    assert out["bc_anywhere_mv"] == pytest.approx(0.0, abs=1e-9)
    assert out["vdd_tx_change_mv"] == pytest.approx(0.2) and out["vdd_rx_change_mv"] == 0
    with pytest.raises(ValueError):
        lane_xtalk.compare((t, w), (t + 1e-12, among), 0.7)
