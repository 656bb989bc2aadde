import subprocess


def commit(*written):
    """The short commit of the work tree in the current folder, with the tracked files that differ from it.

    The files being written are left out, so that a generated document can name the commit it was made at.
    """
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    except OSError:
        return "unknown (git is not installed)"
    if head.returncode:
        return "unknown (not a git checkout)"
    excluded = [f":(exclude){path}" for path in written]
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", *excluded],
                            capture_output=True, text=True)
    if status.returncode:
        return f"{head.stdout.strip()} (git status failed, so uncommitted changes are not known)"
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    if changed:
        return f"{head.stdout.strip()} with uncommitted changes in {', '.join(changed)}"
    return head.stdout.strip()
