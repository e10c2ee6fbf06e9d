# ======================================================================================================
# test_faults.py: the planted faults apply to the project as it stands
# ======================================================================================================
"""Each patch in tests/faults/ applies to the project's files exactly (patch --dry-run, no fuzz).

A patch made against an older text of its file no longer applies, and signoff's fault item then errs instead of
planting the bug; this finds that before the sign-off runs.
"""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES, "no patch in tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_applies_without_fuzz(patch):
    with patch.open() as f:
        proc = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--forward", "--batch"], stdin=f,
                              cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "Hunk" not in proc.stdout, proc.stdout  # "Hunk #n succeeded at m (offset ...)" or "with fuzz"
