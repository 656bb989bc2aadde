import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def touched(patch):
    return [line.split()[1].removeprefix("b/") for line in patch.read_text().splitlines() if line.startswith("+++ ")]


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_applies_to_the_tree(patch, tmp_path):
    assert "deliberate test bug" in "".join(patch.read_text().splitlines()[:3])
    files = touched(patch)
    assert files
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_every_patch_is_a_listed_fault():
    config = tomllib.loads((ROOT / "signoff" / "bhmix.toml").read_text())
    listed = {entry["patch"] for entry in config.get("fault", [])}
    assert listed == {patch.relative_to(ROOT).as_posix() for patch in PATCHES}
