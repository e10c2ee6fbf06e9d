# ======================================================================================================
# tdd_cw_ccw_check.py: tdd's clockwise and counter-clockwise outputs on known winners
# ======================================================================================================
"""Check that tdd puts clockwise steps on cw and counter-clockwise steps on ccw.

Exits 1 on swapped outputs, a wrong or missing count, or a failed run.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import cost, spicerun  # noqa: E402  (this copy's runner: its ROOT, hence its spice/, is this copy)

EXPECTED = {"cw_pulses": 6, "ccw_pulses": 6, "cw_in_ccw_phase": 0, "ccw_in_cw_phase": 0,
            "rck_pulses": 12, "rdat_errors": 0, "cw_ccw_errors": 0}


def main():
    deck = ROOT / "bench" / "tdd_cw_ccw.sp"
    try:
        log = spicerun.run_deck(deck.read_text(), ROOT / "build" / "run" / "tdd_cw_ccw-tt", "tt")
    except (RuntimeError, OSError) as err:
        print(f"tdd_cw_ccw could not run: {err}")
        return 1
    val = spicerun.values(log)
    missing = [k for k in EXPECTED if k not in val]
    if missing:
        print(f"tdd_cw_ccw failed: figures missing from the run: {', '.join(missing)}")
        return 1
    seen = ", ".join(f"{k} = {val[k]:g}" for k in EXPECTED)
    if all(val[k] == v for k, v in EXPECTED.items()):
        print(f"tdd_cw_ccw ok ({seen})")
        return 0
    if val["cw_in_ccw_phase"] >= 6 and val["ccw_in_cw_phase"] >= 6:
        print(f"cw and ccw swapped ({seen})")
    else:
        print(f"tdd_cw_ccw failed ({seen})")
    return 1


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
