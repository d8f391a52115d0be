import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_fault_of_the_config():
    config = tomllib.loads((ROOT / "signoff" / "zunal.toml").read_text())
    named = {ROOT / entry["patch"] for entry in config.get("fault", []) if "patch" in entry}
    assert PATCHES and named == set(PATCHES)


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_that_it_is_deliberate(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_to_the_project(patch):
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "fuzz" not in run.stdout
