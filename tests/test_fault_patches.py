"""The planted-fault patches in tests/faults apply to the present sources.

Each patch is applied by sign-off to a copy of the project; one that no longer applies
after an edit would leave its fault unplanted. This dry run catches that before sign-off.
"""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_found():
    assert PATCHES, "no patch in tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies(patch):
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower(), \
        f"{patch.name}: its first line must say it is a deliberate test bug"
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} does not apply:\n{result.stdout}{result.stderr}"
