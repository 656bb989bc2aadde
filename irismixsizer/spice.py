import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead


class SpiceError(ValueError):
    pass


def kit_root():
    """The kit folder from PDK_ROOT, which must be set; no path is assumed."""
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(os.environ["PDK_ROOT"])


def spice_init(folder, init=None):
    """A .spiceinit in the run folder with one thread: from init, else signoff's, else the kit's OSDI models."""
    found = [Path(init)] if init else [Path(os.environ[name]) / ".spiceinit" for name in
                                       ("SIGNOFF_DIR", "SPICE_USERINIT_DIR") if os.environ.get(name)]
    target = Path(folder) / ".spiceinit"
    lines = None
    for candidate in found:
        if candidate.is_file() and candidate.resolve() != target.resolve():
            lines = candidate.read_text().splitlines()
            break
    if init and lines is None:
        raise SpiceError(f"{init} does not exist")
    if lines is None:
        models = kit_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set ng_nomodcheck", *(f"osdi {path}" for path in sorted(models.glob("*.osdi")))]
    lines = [line for line in lines if "num_threads" not in line] + ["set num_threads=1"]
    target.write_text("\n".join(lines) + "\n")


def run(folder, deck_name, text, init=None):
    """One ngspice run of text in its own folder with one thread.

    No wall-clock limit is set. ngspice's own iteration counts (itl1, itl2 and itl4) bound the
    operating point and every transient step, so a slow machine only takes longer.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder, init)
    (folder / deck_name).write_text(text)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the path")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / Path(deck_name).with_suffix(".log")).write_text(log)
    if done.returncode or re.search(r"^\s*error", log, re.I | re.M) or "aborted" in log:
        raise SpiceError(f"ngspice failed on {folder / deck_name} with exit {done.returncode}; see its .log")
    return log


def read_raw(path):
    """Vectors of an ngspice raw file, binary or ascii, as lower-case name -> array, through spicelib."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        table = {name.lower(): np.asarray(raw.get_trace(name).get_wave(0)) for name in names}
    except Exception as error:
        raise SpiceError(f"{path}: cannot be read ({error})") from None
    if not table:
        raise SpiceError(f"{path}: cannot read the header of the raw file")
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise SpiceError(f"{path}: the vector {name} holds a value that is not a finite number")
    return table


def vectors(path, size, names):
    """Named vectors of a raw file, each of size points. ngspice writes a voltage vector x as v(x)."""
    table = read_raw(path)
    found = {}
    for name in names:
        value = table.get(name, table.get(f"v({name})"))
        if value is None or value.size != size:
            raise SpiceError(f"{path}: no vector {name} of {size} points")
        found[name] = value
    return found
