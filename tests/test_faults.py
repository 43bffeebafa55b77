"""Planted faults apply to the tree as it stands"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_says_what_it_is_and_applies(patch):
    assert patch.read_text().startswith("Deliberate test bug"), f"{patch.name} does not open by saying what it is"
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, f"{patch.name} no longer applies: {done.stdout}{done.stderr}"
