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
