# ------------------------------------------------------------------------------
# test_faults.py  planted patches against the checkout
# ------------------------------------------------------------------------------
import shutil
import subprocess
import tomllib

import pytest

from katrace import project

ROOT = project("tests").parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def configured():
    """The patches that signoff/katrace.toml plants."""
    text = (ROOT / "signoff" / "katrace.toml").read_text()
    return sorted({ROOT / entry["patch"] for entry in tomllib.loads(text).get("fault", []) if "patch" in entry})


def test_every_patch_is_planted_and_every_planted_patch_exists():
    assert PATCHES
    assert configured() == PATCHES


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_to_the_checkout(path):
    # signoff plants each patch in a copy with patch -p1, and one that no longer applies is an
    # error of its faults check, so the patch must follow every change of the code it touches.
    assert path.read_text().splitlines()[0].startswith("This is a deliberate test bug")
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(path)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, done.stdout


def test_patch_that_no_longer_applies_fails(tmp_path):
    # A line that the patch removes and the code no longer holds
    lines = PATCHES[0].read_text().splitlines()
    at = next(number for number, line in enumerate(lines) if line.startswith("-") and not line.startswith("---"))
    lines[at] = "-    no such line" + lines[at][1:]
    stale = tmp_path / "stale.patch"
    stale.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(stale)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode != 0
