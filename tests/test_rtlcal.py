# ======================================================================================================
# test_rtlcal.py: the RTL calibration search on known tables
# ======================================================================================================
import shutil

import pytest

from toril import offset, rtlcal

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

OFFSETS_MV = [10.5, -20.5, 0.4, 80.0, -3.2]


def table(offset_mv):
    """Output with shorted inputs: high while the trip point (offset + code LSB) lies below zero."""
    return [1 if offset_mv + code < 0 else 0 for code in range(-63, 64)]


def test_known_table(tmp_path):
    tables = [table(o) for o in OFFSETS_MV]
    stale = [1 if o > 0 else 0 for o in OFFSETS_MV]
    result = rtlcal.run(tables, stale, tmp_path)
    expected = [offset.calibrate(lambda c, t=t: t[c + 63]) for t in tables]
    assert result["codes"] == [-10, 21, 0, -63, 4]
    assert result["codes"] == [c for c, _ in expected]
    assert result["flags"] == [False, False, False, True, False]
    # 8 settle, 3 reads, 63 steps of 4 cycles, the range check, 1 to drop cal
    assert result["cycles"] == 265


def test_chatter_read_again(tmp_path):
    tables = [table(-20.5)]
    tables[0][-8 + 63] = 1 - tables[0][-8 + 63]
    stale = [0]
    result = rtlcal.run(tables, stale, tmp_path)
    assert result["codes"] == [offset.calibrate(lambda c: tables[0][c + 63])[0]]


@pytest.mark.parametrize("tables, stale", [
    ([[0] * 126], [0]),
    ([[0] * 126 + [2]], [0]),
    ([table(1.5)], [0, 1]),
    ([table(1.5)], ["x"]),
    ([], []),
])
def test_garbled_table_raises(tmp_path, tables, stale):
    with pytest.raises(ValueError):
        rtlcal.run(tables, stale, tmp_path)
