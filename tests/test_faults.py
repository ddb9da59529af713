import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def fault_entries():
    entries = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        entries += [(config.name, fault) for fault in tomllib.loads(config.read_text()).get("fault", [])]
    return entries


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch):
    if not shutil.which("patch"):
        raise AssertionError("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_patch_is_a_fault_entry():
    named = {(ROOT / fault["patch"]).resolve() for _, fault in fault_entries() if "patch" in fault}
    assert {patch.resolve() for patch in PATCHES} <= named
    assert all(path.is_file() for path in named)
