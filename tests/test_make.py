import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_MISSING = "PDK_ROOT"
SKIPPED = shutil.ignore_patterns("build", ".venv", ".git", "__pycache__", ".pytest_cache", "*.egg-info")


def make(*targets, cwd=ROOT, **environment):
    env = {key: value for key, value in os.environ.items() if key not in environment}
    env.update({key: value for key, value in environment.items() if value is not None})
    return subprocess.run(["make", "--no-print-directory", *targets], cwd=cwd, env=env, capture_output=True,
                          text=True, timeout=900)


def project_copy(folder):
    shutil.copytree(ROOT, folder, ignore=SKIPPED)
    (folder / ".venv").symlink_to(ROOT / ".venv")
    return folder


def printed_gain(output):
    found = re.findall(r"^conversion typ: .*\bgain_db=([-+0-9.eE]+)", output, re.MULTILINE)
    assert len(found) == 1, output[-3000:]
    return float(found[0])


# kit check

@pytest.mark.parametrize("target", ["layout", "op", "signoff"])
@pytest.mark.parametrize("pdk_root", ["", None], ids=["empty", "unset"])
def test_a_target_that_needs_the_kit_stops_without_pdk_root(target, pdk_root):
    done = make(target, PDK_ROOT=pdk_root)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
    assert "Traceback" not in done.stdout + done.stderr
    assert "klayout" not in done.stdout and "signoff " not in done.stdout


def test_a_folder_without_the_kit_is_named(tmp_path):
    nokit = tmp_path / "nokit"
    (nokit / "ihp-sg13g2").mkdir(parents=True)
    done = make("layout", PDK_ROOT=str(nokit))
    assert done.returncode != 0
    assert f"PDK_ROOT={nokit} holds no IHP SG13G2 kit" in done.stderr
    assert "sg13g2_pycell_lib is missing" in done.stderr
    assert "klayout" not in done.stdout


def test_a_kit_without_models_is_named(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib").mkdir(parents=True)
    done = make("kit", PDK_ROOT=str(tmp_path))
    assert done.returncode != 0
    assert "cornerHBT.lib is missing" in done.stderr


def test_the_kit_on_this_machine_passes():
    assert os.environ.get("PDK_ROOT"), "the tests need PDK_ROOT"
    done = make("kit")
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


# make run simulates the sizes as edited

def test_make_run_simulates_the_edited_sizes(tmp_path):
    assert (ROOT / ".venv" / "bin" / "python").exists(), "make setup must run first"
    as_committed = project_copy(tmp_path / "committed")
    edited = project_copy(tmp_path / "edited")
    sizes = edited / "design" / "bhmix.sizes.toml"
    text = sizes.read_text()
    assert "\n[load]\nw_um = 2.0\nl_um = 7.8\n" in text
    sizes.write_text(text.replace("\n[load]\nw_um = 2.0\nl_um = 7.8\n", "\n[load]\nw_um = 2.0\nl_um = 3.9\n"))

    runs = [subprocess.Popen(["make", "--no-print-directory", "run"], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for folder in (as_committed, edited)]
    outputs = [run.communicate(timeout=900)[0] for run in runs]
    assert runs[0].returncode == 0, outputs[0][-3000:]
    assert "-D views=build" in outputs[1]

    # half the load resistance misses the gain row, and make run says so with its exit status
    assert runs[1].returncode != 0
    assert "row conversion_gain, missed on the schematic" in outputs[1]
    committed_gain, edited_gain = printed_gain(outputs[0]), printed_gain(outputs[1])
    assert committed_gain - edited_gain > 4, (committed_gain, edited_gain)
    assert "l_um = 7.8" in (as_committed / "design" / "bhmix.sizes.toml").read_text()
    assert (edited / "cells" / "bhmix.spice").read_text() == (ROOT / "cells" / "bhmix.spice").read_text()


def test_printed_gain_refuses_a_missing_or_repeated_line():
    line = "conversion typ: idd_avg=-0.0033, gain_db=12.834, flatness_db=0.91\n"
    assert printed_gain(line) == 12.834
    with pytest.raises(AssertionError):
        printed_gain("row conversion_gain, met on the schematic: 12.834 dB\n")
    with pytest.raises(AssertionError):
        printed_gain(line + line)


def test_a_pair_that_the_layout_cannot_draw_ends_in_one_line(tmp_path):
    edited = project_copy(tmp_path / "edited")
    sizes = edited / "design" / "bhmix.sizes.toml"
    text = sizes.read_text()
    assert "\nunits = 32\n" in text
    sizes.write_text(text.replace("\nunits = 32\n", "\nunits = 16\n"))
    done = make("layout", cwd=edited)
    assert done.returncode != 0
    assert "layout/bhmix.py: xqa1 has 16 units, the array holds 32" in done.stderr
    assert "Traceback" not in done.stderr and "pya" not in done.stderr
    assert not (edited / "build" / "gds" / "bhmix.gds").exists()


def test_a_new_layout_removes_the_reduced_netlist_of_the_old_one(tmp_path):
    project = project_copy(tmp_path / "project")
    stale = project / "build" / "reduced" / "bhmix.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text("* reduced by irismixsizer reduce from an older layout\n")
    done = make("layout", cwd=project)
    assert done.returncode == 0, done.stderr
    assert (project / "build" / "gds" / "bhmix.gds").is_file()
    assert not stale.exists()
    judged = subprocess.run(["signoff", "run", "signoff/bhmix.toml", "--only", "pex"], cwd=project,
                            capture_output=True, text=True, timeout=300)
    assert judged.returncode != 0
    assert "there is no file build/reduced/bhmix.spice" in judged.stdout + judged.stderr
    assert judged.stdout.strip().splitlines()[-1].startswith("SIGNOFF FAIL")
