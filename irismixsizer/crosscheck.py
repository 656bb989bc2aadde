import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

# the static estimate sees every network at 10 MHz, so it misses the pairs' roll-off at 2.41 GHz
GAIN_TOLERANCE_DB = 1.0

# the lowest two-tone level lies in the slope-3 region, where one level and the fit must agree
IIP3_TOLERANCE_DB = 0.5

PHASES = 16


class CrosscheckError(ValueError):
    pass


def phases(count=PHASES):
    """LO phases θ_k at the middle of count equal steps over half a period."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 4:
        raise CrosscheckError(f"phases = {count!r} must be a whole number of at least 4")
    return (np.arange(count) + 0.5) * math.pi / count


def conversion_gain(gains):
    """Conversion gain from 2 f_LO to baseband: half the cos 2θ coefficient of an envelope even in θ."""
    gains = np.asarray(gains, dtype=complex)
    if gains.ndim != 1 or gains.size < 4 or not np.all(np.isfinite(gains)):
        raise CrosscheckError(f"the gain envelope needs four or more finite samples, not {gains.size}")
    theta = phases(gains.size)
    second = 2 / gains.size * np.sum(gains * np.cos(2 * theta))
    return abs(second) / 2


def frozen_bench():
    """The conversion bench's sources and load with LOA and LOB held through 1 H loops that return to VB."""
    return ["vdd vdd 0 {vdd}",
            "xdut vdd 0 lo rfp rfn outp outn bhmix",
            "vlo los 0 dc 0", "rlo los lo 50", "rterm lo 0 50",
            "vrf rfs 0 dc 0 ac 1", "rrf rfs rfa 50", "lpri rfa 0 10n", "lsec rfp rfn 10n", "kbal lpri lsec 0.999",
            "cop outp 0 1p", "con outn 0 1p", "rod outp outn 20k",
            "vsa nsa xdut.vb dc 0", "lsa nsa xdut.loa 1",
            "vsb nsb xdut.vb dc 0", "lsb nsb xdut.lob 1"]


def frozen_levels(lo_peak, theta):
    """The control lines that move both held LO bases to VB + lo_peak cos theta."""
    level = lo_peak * math.cos(theta)
    return [f"alter vsa dc = {level:.9g}", f"alter vsb dc = {level:.9g}"]


def static_deck(run_deck, lo_peak, count=PHASES):
    """A deck that freezes the LO at each phase and runs .ac at the baseband frequency.

    The header of run_deck (models, options, temperature and parameters, up to the cell include)
    is kept. LOA and LOB are held at VB plus the frozen LO through 1 H, which is open at 10 MHz,
    and each holding loop returns to VB, so the VB generator carries none of its current.
    """
    text = Path(run_deck).read_text()
    match = re.search(r"^\.include\s+\S*cells\.spice\s*$", text, re.M)
    if not match:
        raise CrosscheckError(f"{run_deck}: no '.include cells.spice' line ends the header")
    header = text[:match.end()]
    # the static operating points did not converge under KLU, which the noise engine avoids in the same way
    lines = [header, ".option sparse", "", *frozen_bench(), "", ".control"]
    for index, theta in enumerate(phases(count)):
        lines += [*frozen_levels(lo_peak, theta),
                  f"ac lin 1 {measure.CONVERSION_BASEBAND:g} {measure.CONVERSION_BASEBAND:g}",
                  "let g = (v(outp) - v(outn)) / (v(rfp) - v(rfn))",
                  "let gr = real(g)", "let gi = imag(g)",
                  f"echo static {index} $&gr $&gi"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_static(text, count=PHASES):
    """The complex gain at each phase from the 'static K re im' lines of the static run."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("static "):
            continue
        match = re.fullmatch(r"static (\d+) (\S+) (\S+)", line.strip())
        if not match:
            raise CrosscheckError(f"cannot read the line {line.strip()!r}")
        try:
            found[int(match[1])] = complex(float(match[2]), float(match[3]))
        except ValueError:
            raise CrosscheckError(f"cannot read the line {line.strip()!r}") from None
    if sorted(found) != list(range(count)):
        raise CrosscheckError(f"the static run gave {len(found)} of {count} phases")
    return [found[index] for index in range(count)]


def verdict(first, second, tolerance):
    difference = first - second
    return difference, "within" if abs(difference) <= tolerance else "MISS"


def corners(run, wanted):
    folder = Path(run) / "spec" / "conversion"
    if not folder.is_dir():
        raise CrosscheckError(f"{folder} does not exist: run 'signoff run signoff/bhmix.toml' first")
    missing = [name for name in wanted if not (folder / name / "conversion.txt").is_file()]
    if missing or not wanted:
        raise CrosscheckError(f"{folder} holds no conversion.txt for {', '.join(missing) or 'any corner'}")
    return list(wanted)


def static_gain(folder, lo_peak, count=PHASES, spiceinit=None):
    deck = folder / "static.sp"
    deck.write_text(static_deck(folder / "run.sp", lo_peak, count))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    if spiceinit is not None:
        environment["SPICE_USERINIT_DIR"] = str(Path(spiceinit).resolve())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=environment)
    (folder / "static.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"^error", done.stdout + done.stderr, re.I | re.M):
        raise CrosscheckError(f"ngspice failed on {deck}; see {folder / 'static.log'}")
    return conversion_gain(parse_static(done.stdout, count))


def spice_folder(run):
    """The run's own start-up file, which loads the kit's compiled models."""
    folder = Path(run) / "spice"
    if not (folder / ".spiceinit").is_file():
        raise CrosscheckError(f"{folder}/.spiceinit does not exist: the run folder is not a signoff run")
    return folder


def report(run, wanted=("typ",)):
    run = Path(run)
    rows, misses = [], 0
    spiceinit = spice_folder(run)
    for corner in corners(run, wanted):
        folder = run / "spec" / "conversion" / corner
        figures = measure.conversion(measure.read_waveform(folder / "conversion.txt"))
        estimate = 20 * math.log10(static_gain(folder, figures["lo_peak_mv"] / 1e3, spiceinit=spiceinit))
        difference, state = verdict(figures["gain_db"], estimate, GAIN_TOLERANCE_DB)
        misses += state == "MISS"
        rows.append(f"| {corner} | gain_db | {figures['gain_db']:.2f} | {estimate:.2f} (static LO, "
                    f"{figures['lo_peak_mv']:.1f} mV) | {difference:+.2f} | {GAIN_TOLERANCE_DB:g} | {state} |")
        twotone = run / "spec" / "twotone" / corner / "twotone.txt"
        if not twotone.is_file():
            raise CrosscheckError(f"{twotone} does not exist")
        found = measure.twotone(measure.read_waveform(twotone))
        difference, state = verdict(found["iip3_dbm"], found["iip3_direct_dbm"], IIP3_TOLERANCE_DB)
        misses += state == "MISS"
        rows.append(f"| {corner} | iip3_dbm | {found['iip3_dbm']:.2f} | {found['iip3_direct_dbm']:.2f} (lowest level) "
                    f"| {difference:+.2f} | {IIP3_TOLERANCE_DB:g} | {state} |")
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="irismixsizer crosscheck")
    parser.add_argument("--run", default="build/signoff/bhmix", help="a signoff run folder")
    parser.add_argument("--out", default="doc/crosscheck.md")
    parser.add_argument("--corners", default="typ", help="comma-separated corners of the run")
    args = parser.parse_args(argv)
    try:
        rows, misses = report(args.run, [name for name in args.corners.split(",") if name])
    except (CrosscheckError, measure.MeasureError) as error:
        print(f"irismixsizer crosscheck: {error}", file=sys.stderr)
        return 1
    table = ["| corner | figure | bench | second route | difference (dB) | tolerance (dB) | state |",
             "|---|---|---|---|---|---|---|", *rows]
    stamp = datetime.date.today().isoformat()
    text = [f"<!-- made by `irismixsizer crosscheck --run {args.run}` on {stamp}, do not edit -->", "",
            "# Second routes for the bench figures", "",
            f"The bench figures come from the extracted netlists of the signoff run in `{args.run}`. The gain is compared "
            f"with a static-LO estimate, in which LOA and LOB are frozen at {PHASES} phases over half an LO period and "
            "an .ac run at 10 MHz gives the gain envelope, whose cos 2θ coefficient over two is the conversion gain. "
            "The fitted IIP3 is compared with a direct read of IM3 at the lowest of the three levels.", "",
            *table, "", f"{misses} of {len(rows)} comparisons miss their tolerance.", ""]
    Path(args.out).write_text("\n".join(text))
    print("\n".join(table))
    print(f"{misses} of {len(rows)} comparisons miss their tolerance; wrote {args.out}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
