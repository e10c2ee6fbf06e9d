"""Design review O4: bench/o4_check.py passes on the project and catches a planted swap of cw and ccw.

The second test copies the project to a temporary folder, applies tests/faults/swap_cw_ccw.patch there with
`patch -p1` (the patch must apply cleanly) and expects o4_check.py to fail with 'cw and ccw swapped'.
Each test runs one ngspice transient of bench/o4_tdd.sp at tt (a few seconds).
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "swap_cw_ccw.patch"


def python():
    """The project's venv python if present, else the one running the tests."""
    venv = ROOT / ".venv" / "bin" / "python3"
    return str(venv) if venv.exists() else sys.executable


def run_check(root):
    return subprocess.run([python(), str(root / "bench" / "o4_check.py")], cwd=root, capture_output=True,
                          text=True)


def test_o4_check_passes_on_project():
    proc = run_check(ROOT)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "o4 ok" in proc.stdout


def test_o4_check_catches_swapped_cw_ccw(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("the patch tool is missing: the planted fault cannot be applied, so the check did not run")
    copy = tmp_path / "toril"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".venv", ".git", "build", "__pycache__",
                                                              ".pytest_cache", "*.raw"))
    applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(PATCH)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, f"patch did not apply cleanly: {applied.stdout}{applied.stderr}"
    assert ".subckt tdd vdd vss wa wb wc bias ccw cw rck rdat" in (copy / "spice" / "tdd.sp").read_text()
    proc = run_check(copy)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert "cw and ccw swapped" in proc.stdout
