# ======================================================================================================
# test_o4.py: design review O4 on the project
# ======================================================================================================
"""Design review O4: bench/o4_check.py passes on the project (one ngspice transient of bench/o4_tdd.sp at tt).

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


def test_o4_check_passes_on_project():
    proc = subprocess.run([python(), str(ROOT / "bench" / "o4_check.py")], cwd=ROOT, capture_output=True,
                          text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "o4 ok" in proc.stdout
