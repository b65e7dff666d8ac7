"""Fault patches"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_exist():
    print(f"fault patches: {[path.name for path in PATCHES]}")
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_says_it_is_a_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    print(f"{patch.name}: first line {first!r}")
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_applies_to_the_tree(patch):
    print(f"{patch.name}: patch -p1 --dry-run")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, "the patch no longer fits the tree exactly"
