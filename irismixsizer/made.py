import hashlib
import json
import subprocess
from pathlib import Path


def commit(*written, folder="."):
    """The short commit of the git tree that holds folder, with the files that differ from it or are not yet tracked.

    The files being written are left out, so that a generated document can name the commit it was made at.
    """
    git = ["git", "-C", str(folder)]
    try:
        head = subprocess.run([*git, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    except OSError:
        return "unknown (git is not installed)"
    if head.returncode or not head.stdout.strip():
        return "unknown (not a git checkout)"
    excluded = [f":(exclude){Path(path).resolve()}" for path in written]
    status = subprocess.run([*git, "status", "--porcelain", "--", ":/", *excluded],
                            capture_output=True, text=True)
    if status.returncode:
        return f"{head.stdout.strip()} (git status failed, so uncommitted changes are not known)"
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    if changed:
        return f"{head.stdout.strip()} with uncommitted changes in {', '.join(changed)}"
    return head.stdout.strip()


class RunError(ValueError):
    pass


def same_views(run):
    """Refuse a signoff run folder whose committed inputs differ from the files of the tree.

    signoff's report.json holds the SHA-256 of every input of the run. Built files under build/ are left out,
    since they are not part of the commit. Returns the paths compared.
    """
    path = Path(run) / "report.json"
    if not path.is_file():
        raise RunError(f"{path} does not exist")
    try:
        inputs = json.loads(path.read_text())["inputs"]
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RunError(f"{path}: no readable inputs table ({error})") from None
    if not isinstance(inputs, dict) or not all(isinstance(value, str) for value in inputs.values()):
        raise RunError(f"{path}: the inputs table is not a table of digests")
    compared = sorted(name for name in inputs if not name.startswith("build/"))
    if not compared:
        raise RunError(f"{path}: the run names no committed input")
    differ = []
    for name in compared:
        try:
            digest = hashlib.sha256(Path(name).read_bytes()).hexdigest()
        except OSError:
            digest = None
        if digest != inputs[name]:
            differ.append(name)
    if differ:
        raise RunError(f"the signoff run in {run} was made from other files than the tree's: {', '.join(differ)}; "
                       f"run signoff again")
    return compared
