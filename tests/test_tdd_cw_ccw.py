# ======================================================================================================
# test_tdd_cw_ccw.py: tdd's cw and ccw outputs on the project
# ======================================================================================================
"""bench/tdd_cw_ccw_check.py passes on the project (one ngspice transient of bench/tdd_cw_ccw.sp at tt).

The planted swap of cw and ccw (tests/faults/swap_cw_ccw.patch) is signoff's [[fault]] item swap_cw_ccw.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def python():
    """The project's venv python if present, else the one running the tests."""
    venv = ROOT / ".venv" / "bin" / "python3"
    return str(venv) if venv.exists() else sys.executable


def test_tdd_cw_ccw_passes_on_project():
    proc = subprocess.run([python(), str(ROOT / "bench" / "tdd_cw_ccw_check.py")], cwd=ROOT, capture_output=True,
                          text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "tdd_cw_ccw ok" in proc.stdout
