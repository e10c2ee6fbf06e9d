# ======================================================================================================
# o4_check.py: design review O4, tdd's clockwise and counter-clockwise outputs
# ======================================================================================================
"""Design review O4: check that tdd puts clockwise steps on cw and counter-clockwise steps on ccw.

Exits 1 on swapped outputs, a wrong or missing count, or a failed run.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import cost, spicerun  # noqa: E402  (this copy's runner: its ROOT, hence its spice/, is this copy)

EXPECTED = {"o4_cw_pulses": 6, "o4_ccw_pulses": 6, "o4_cw_in_ccw_phase": 0, "o4_ccw_in_cw_phase": 0,
            "o4_rck_pulses": 12, "o4_rdat_errors": 0, "o4_errors": 0}


def main():
    deck = ROOT / "bench" / "o4_tdd.sp"
    try:
        log = spicerun.run_deck(deck.read_text(), ROOT / "build" / "run" / "o4_check-tt", "tt")
    except (RuntimeError, OSError) as err:
        print(f"o4 check could not run: {err}")
        return 1
    val = spicerun.values(log)
    missing = [k for k in EXPECTED if k not in val]
    if missing:
        print(f"o4 check failed: figures missing from the run: {', '.join(missing)}")
        return 1
    seen = ", ".join(f"{k} = {val[k]:g}" for k in EXPECTED)
    if all(val[k] == v for k, v in EXPECTED.items()):
        print(f"o4 ok ({seen})")
        return 0
    if val["o4_cw_in_ccw_phase"] >= 6 and val["o4_ccw_in_cw_phase"] >= 6:
        print(f"cw and ccw swapped ({seen})")
    else:
        print(f"o4 check failed ({seen})")
    return 1


if __name__ == "__main__":
    status = main()
    cost.report()
    sys.exit(status)
