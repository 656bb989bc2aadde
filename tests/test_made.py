import hashlib
import json
import os
import subprocess

import pytest

from irismixsizer import made


def git(folder, *args):
    subprocess.run(["git", "-c", "user.name=irismixsizer", "-c", "user.email=irismixsizer@localhost", *args],
                   cwd=folder, check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    git(tmp_path, "init", "-q")
    for name in ("source.py", "doc.md", "other.md"):
        (tmp_path / name).write_text(f"{name}\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "start")
    monkeypatch.chdir(tmp_path)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    return tmp_path, head.stdout.strip()


def test_a_clean_tree_gives_the_commit_alone(tree):
    folder, head = tree
    assert made.commit() == head
    assert made.commit("doc.md") == head


def test_the_written_file_is_left_out(tree):
    folder, head = tree
    (folder / "doc.md").write_text("regenerated\n")
    assert made.commit("doc.md") == head
    assert made.commit() == f"{head} with uncommitted changes in doc.md"


def test_every_changed_file_is_named_in_order(tree):
    folder, head = tree
    (folder / "source.py").write_text("changed\n")
    (folder / "other.md").write_text("changed\n")
    assert made.commit("doc.md") == f"{head} with uncommitted changes in other.md, source.py"


def test_a_folder_outside_git_is_unknown(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert made.commit() == "unknown (not a git checkout)"


def test_no_git_on_the_path_is_unknown(tree, monkeypatch):
    monkeypatch.setenv("PATH", os.devnull)
    assert made.commit() == "unknown (git is not installed)"


def test_an_untracked_file_counts_as_a_change(tree):
    folder, head = tree
    (folder / "new.py").write_text("new\n")
    assert made.commit("doc.md") == f"{head} with uncommitted changes in new.py"


def test_the_tree_is_found_from_another_folder(tree, tmp_path_factory):
    folder, head = tree
    (folder / "package").mkdir()
    (folder / "package" / "module.py").write_text("one\n")
    git(folder, "add", ".")
    git(folder, "commit", "-q", "-m", "package")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    elsewhere = tmp_path_factory.mktemp("elsewhere")
    (folder / "other.md").write_text("changed\n")
    assert made.commit(folder=folder / "package") == f"{head.stdout.strip()} with uncommitted changes in other.md"
    assert made.commit(folder=elsewhere) == "unknown (not a git checkout)"


# the run's inputs against the tree

def run_folder(folder, inputs):
    run = folder / "build" / "signoff" / "bhmix"
    run.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return run


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


@pytest.fixture
def views(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bhmix.spice").write_text("* cell\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "conversion.sp").write_text("* bench\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_a_run_of_the_tree_passes_and_leaves_built_files_out(views):
    run = run_folder(views, {"cells/bhmix.spice": digest("* cell\n"), "benches/conversion.sp": digest("* bench\n"),
                             "build/gds/bhmix.gds": digest("other")})
    assert made.same_views(run) == ["benches/conversion.sp", "cells/bhmix.spice"]


@pytest.mark.parametrize("changed", ["cells/bhmix.spice", "benches/conversion.sp"])
def test_a_run_of_other_files_is_refused_with_their_names(views, changed):
    inputs = {"cells/bhmix.spice": digest("* cell\n"), "benches/conversion.sp": digest("* bench\n")}
    inputs[changed] = digest("* older\n")
    with pytest.raises(made.RunError, match=rf"other files than the tree's: {changed}; run signoff again"):
        made.same_views(run_folder(views, inputs))


def test_a_file_that_the_tree_no_longer_has_is_refused(views):
    run = run_folder(views, {"cells/bhmix.spice": digest("* cell\n"), "cells/gone.spice": digest("x")})
    with pytest.raises(made.RunError, match="cells/gone.spice"):
        made.same_views(run)


@pytest.mark.parametrize("text, message", [("{", "no readable inputs"), ('{"verdict": "OPEN"}', "no readable inputs"),
                                           ('{"inputs": ["cells/bhmix.spice"]}', "not a table of digests"),
                                           ('{"inputs": {"cells/bhmix.spice": 3}}', "not a table of digests"),
                                           ('{"inputs": {"build/gds/bhmix.gds": "00"}}', "no committed input")])
def test_a_garbled_report_is_refused(views, text, message):
    run = views / "run"
    run.mkdir()
    (run / "report.json").write_text(text)
    with pytest.raises(made.RunError, match=message):
        made.same_views(run)


def test_a_run_without_its_report_is_refused(views):
    with pytest.raises(made.RunError, match="report.json does not exist"):
        made.same_views(views / "none")
