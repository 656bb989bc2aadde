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
