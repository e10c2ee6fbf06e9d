# ======================================================================================================
# test_junction.py: the junction-area rule and its use on every transistor
# ======================================================================================================
from pathlib import Path

import pytest

from toril import junction

ROOT = Path(__file__).resolve().parent.parent


def test_per_fin_figures():
    area, perim = junction.areas(1)
    assert area == pytest.approx(6.5e-9 * 34e-9)
    assert perim == pytest.approx(74.5e-9)
    area2, perim2 = junction.areas(2)
    assert area2 == pytest.approx(2 * area)
    assert perim2 == pytest.approx(2 * perim)


def test_series_stack_shares_its_middle_node():
    text = "\n".join([
        ".subckt nand2 vdd vss a b y",
        "Npa y a vdd vdd pmos_lvt nfin=2",
        "Npb y b vdd vdd pmos_lvt nfin=2",
        "Nna y a x vss nmos_lvt nfin=2",
        "Nnb x b vss vss nmos_lvt nfin=2",
        "Cw_x x 0 {0.15f*wscale*cfac}",
        ".ends nand2",
    ])
    lines = junction.annotate(text).split("\n")
    full, full_p = junction.areas(2)
    half, half_p = junction.areas(2, shared=True)
    assert half == pytest.approx(full / 2)
    nna, nnb = lines[3], lines[4]
    assert f"asej={half:.4g}" in nna and f"adej={full:.4g}" in nna
    assert f"adej={half:.4g}" in nnb and f"asej={full:.4g}" in nnb
    # the output joins three drains and the port: never shared
    assert f"adej={full:.4g}" in lines[1] and f"adej={full:.4g}" in lines[2]


def test_node_feeding_a_gate_is_not_shared():
    text = "\n".join([
        ".subckt stack vdd vss a b y",
        "Nn1 y a m vss nmos_lvt nfin=1",
        "Nn2 m b vss vss nmos_lvt nfin=1",
        "Nn3 y m vss vss nmos_lvt nfin=1",
        ".ends stack",
    ])
    lines = junction.annotate(text).split("\n")
    full, _ = junction.areas(1)
    assert f"asej={full:.4g}" in lines[1] and f"adej={full:.4g}" in lines[2]


def test_rewrite_replaces_old_areas():
    line = "Nn1 y a vss vss nmos_lvt nfin=3 asej=1 adej=1 psej=1 pdej=1"
    out = junction.annotate(line)
    assert out.count("asej=") == 1 and "asej=1 " not in out


def test_every_transistor_of_the_project_carries_the_rule():
    files = sorted(str(p) for p in (ROOT / "spice").glob("*.sp")) + sorted(str(p) for p in (ROOT / "bench").glob("*.sp"))
    assert files
    assert junction.main(["--check", *files]) == 0
