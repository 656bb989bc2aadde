import contextlib
import hashlib
import io
import os
import re
import shutil
from pathlib import Path

import pytest

from irismixsizer import cli, made, theory_cli

REPOSITORY = Path(__file__).resolve().parents[1]
NAMES = sorted(["fig2_conversion_gain.png", "fig3_iip3.png", "fig4_iip2.png", "fig5_self_mixing.png",
                "fig7_noise_density.png", "fig8_envelopes.png", "fig9_folded_noise.png", "fig10_noise_figure.png",
                "theory_examples.csv", "theory_curves.csv"])
STAMP = (r"made by `irismixsizer theory`, commit ([0-9a-f]{7,}( with uncommitted changes in .+?)?|unknown \(.+?\)), "
         r"on \d{4}-\d\d-\d\d \d\d:\d\d UTC, irismixsizer 0\.1\.0")


def digests(folder):
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(folder.iterdir())}


def command(argv):
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = cli.main(argv)
    return status, printed.getvalue(), errors.getvalue()


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    # the command runs with its default folder in a copy of doc/figures, and the committed files must stay as they are
    place = tmp_path_factory.mktemp("tree")
    shutil.copytree(REPOSITORY / "doc" / "figures", place / "doc" / "figures")
    before = digests(place / "doc" / "figures"), digests(REPOSITORY / "doc" / "figures")
    start = os.getcwd()
    os.chdir(place)
    try:
        status, printed, _ = command(["theory"])
    finally:
        os.chdir(start)
    after = digests(place / "doc" / "figures"), digests(REPOSITORY / "doc" / "figures")
    return status, printed, place / "build" / "figures", before, after


def test_command_passes(run):
    assert run[0] == 0


def test_default_leaves_doc_figures_untouched(run):
    before, after = run[3], run[4]
    assert before == after
    assert sorted(before[0]) == NAMES


def test_default_writes_build_figures(run):
    assert sorted(path.name for path in run[2].iterdir()) == NAMES
    assert "wrote build/figures/fig2_conversion_gain.png" in run[1]


def test_gain_peak_is_printed(run):
    found = re.search(r"alpha\s+(\d\.\d+)\s+(\d\.\d+)", run[1])
    assert abs(float(found.group(1)) - 1.93) < 0.01
    assert abs(float(found.group(2)) - 1.93) < 0.01
    assert re.search(r"LO amplitude\s+100\.\d mV", run[1])


def test_examples_are_printed_beside_published_values(run):
    assert re.search(r"2 V_T\s+312\s+published\s+311\.77", run[1])
    assert re.search(r"2 V_T\s+312\s+two-tone\s+486\.66", run[1])
    assert re.search(r"dBm into 50 ohm\s+34\.2\s+published\s+34\.197", run[1])
    assert re.search(r"2 V_T\s+0\.0127\s+published\s+0\.012718", run[1])
    assert re.search(r"mV\s+0\.66\s+published\s+0\.66133", run[1])


def test_iip3_convention_is_named(run):
    assert "by the published form with the peak voltage taken into 25 ohm" in run[1]


def test_timings_are_printed(run):
    assert re.search(r"two-tone IIP3, alpha = 2\s+[\d.]+ us\s+\d+ us\s+\d+", run[1])
    assert re.search(r"run time [\d.]+ s", run[1])


def test_files_name_their_commit_and_command(run):
    folder = run[2]
    stamp = (folder / "theory_curves.csv").read_text().splitlines()[0]
    assert re.fullmatch("# " + STAMP, stamp)
    assert f", commit {made.commit(folder=theory_cli.PACKAGE)}, " in stamp
    for name in ("theory_examples.csv", "theory_curves.csv"):
        assert (folder / name).read_text().splitlines()[0] == stamp
    for path in folder.glob("*.png"):
        data = path.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert stamp[2:].encode() in data
        assert path.stat().st_size < 120_000


# failures end in one line

def refused(argv):
    status, printed, errors = command(argv)
    assert status == 2
    assert len(errors.splitlines()) == 1
    return errors.strip(), printed


def test_figures_under_a_regular_file_fail(tmp_path):
    (tmp_path / "file").write_text("")
    target = tmp_path / "file" / "sub"
    message, printed = refused(["theory", "--figures", str(target)])
    assert message == f"irismixsizer: error: cannot write the figures to {target}: Not a directory"
    assert printed == ""


def test_figures_in_a_read_only_folder_fail(tmp_path, monkeypatch):
    folder = tmp_path / "locked"
    folder.mkdir()
    folder.chmod(0o555)
    if os.geteuid() == 0:
        # root writes past the mode bits, so the kernel's refusal is stood in for
        opened = os.open

        def refusing(path, *args, **options):
            place = Path(os.fsdecode(path)).resolve()
            if folder.resolve() in (place, place.parent):
                raise PermissionError(13, "Permission denied", os.fsdecode(path))
            return opened(path, *args, **options)

        monkeypatch.setattr(os, "open", refusing)
    try:
        message, printed = refused(["theory", "--figures", str(folder)])
    finally:
        folder.chmod(0o755)
    assert message == f"irismixsizer: error: cannot write the figures to {folder}: Permission denied"
    assert printed == ""
    assert list(folder.iterdir()) == []


def test_theory_error_ends_in_one_line(monkeypatch):
    monkeypatch.setattr(theory_cli, "IIP2_ALPHA", 1e4)
    message, _ = refused(["theory", "--no-figures"])
    assert message == "irismixsizer: error: alpha = 10000.0 is outside 0.01 to 50, the range of alpha"
