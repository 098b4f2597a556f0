"""Every planted fault still applies to the cells it patches"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    print(f"{len(PATCHES)} fault patches under tests/faults")
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_and_says_it_is_deliberate(patch):
    print(f"checking that {patch.name} applies to the present cells without fuzz")
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "--dry-run", "--fuzz=0", "-p1", "-d", str(ROOT), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
