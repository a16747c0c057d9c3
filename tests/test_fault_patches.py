"""Planted fault patches"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies_to_the_checkout(patch):
    # a design file or source that moved under a patch leaves its fault unable to run in signoff
    print(f"dry run of {patch.name}")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_cap_tenth_patch_is_written_from_the_current_design():
    # make_cap_tenth.py writes it, so a resized capacitor needs a new one
    text = (ROOT / "tests" / "faults" / "cap_tenth.patch").read_text()
    design = (ROOT / "designs" / "rect900_gb.json").read_text()
    removed = [line[1:] for line in text.splitlines() if line.startswith("-") and not line.startswith("---")]
    assert removed and all(line in design.splitlines() for line in removed)
