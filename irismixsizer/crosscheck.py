import argparse
import math
import re
import sys
from pathlib import Path

from . import frozen, made, measure, spice

CORNERS = ("typ", "slow", "fast", "slow_lowres", "fast_highres")

# the static estimate sees every network at 10 MHz, so it misses the pairs' roll-off at 2.41 GHz
GAIN_TOLERANCE_DB = 1.0

# the noise bench refers its NF to the conversion of its own transient, which must be the conversion bench's
SIGNAL_TOLERANCE_DB = 0.2

# the lowest two-tone level lies in the slope-3 region, where one level and the fit must agree
IIP3_TOLERANCE_DB = 0.5


class CrosscheckError(ValueError):
    pass


def static_deck(run_deck, lo_peak, count=frozen.PHASES):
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
    lines = [header, ".option sparse", "", *frozen.bench(), "", ".control"]
    for index, theta in enumerate(frozen.phases(count)):
        lines += [*frozen.levels(lo_peak, theta),
                  f"ac lin 1 {measure.CONVERSION_BASEBAND:g} {measure.CONVERSION_BASEBAND:g}",
                  "let g = (v(outp) - v(outn)) / (v(rfp) - v(rfn))",
                  "let gr = real(g)", "let gi = imag(g)",
                  f"echo static {index} $&gr $&gi"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_static(text, count=frozen.PHASES):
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


def static_gain(folder, lo_peak, count=frozen.PHASES, spiceinit=None):
    folder = Path(folder)
    init = None if spiceinit is None else Path(spiceinit) / ".spiceinit"
    # the run deck includes the cell by a relative path, so the static deck runs beside it
    log = spice.run(folder, "static.sp", static_deck(folder / "run.sp", lo_peak, count), init)
    return frozen.conversion_gain(parse_static(log, count))


def printed(path, names):
    """Figures printed as 'name = value' in a bench's log."""
    if not Path(path).is_file():
        raise CrosscheckError(f"{path} does not exist")
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise CrosscheckError(f"{path}: cannot read the line {line.strip()!r}") from None
            if not math.isfinite(found[match[1]]):
                raise CrosscheckError(f"{path}: {line.strip()!r} is not a finite number")
    missing = [name for name in names if name not in found]
    if missing:
        raise CrosscheckError(f"{path} prints no {', '.join(missing)}")
    return found


def spice_folder(run):
    """The run's own start-up file, which loads the kit's compiled models."""
    folder = Path(run) / "spice"
    if not (folder / ".spiceinit").is_file():
        raise CrosscheckError(f"{folder}/.spiceinit does not exist: the run folder is not a signoff run")
    return folder


def report(run, wanted=CORNERS):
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
        noise = printed(run / "spec" / "noise" / corner / "command.log", ("signal_gain_db", "static_gain_db"))
        difference, state = verdict(figures["gain_db"], noise["signal_gain_db"], SIGNAL_TOLERANCE_DB)
        misses += state == "MISS"
        rows.append(f"| {corner} | gain_db | {figures['gain_db']:.2f} | {noise['signal_gain_db']:.2f} (noise bench's "
                    f"transient; its static gain {noise['static_gain_db']:.2f}) | {difference:+.2f} | "
                    f"{SIGNAL_TOLERANCE_DB:g} | {state} |")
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
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="irismixsizer crosscheck")
    parser.add_argument("--run", default="build/signoff/bhmix", help="a signoff run folder")
    parser.add_argument("--out", default="doc/crosscheck.md")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners of the run")
    args = parser.parse_args(argv)
    try:
        rows, misses = report(args.run, [name for name in args.corners.split(",") if name])
        made.same_views(args.run)
    except (CrosscheckError, made.RunError, measure.MeasureError, spice.SpiceError, frozen.FrozenError) as error:
        print(f"irismixsizer crosscheck: {error}", file=sys.stderr)
        return 1
    table = ["| corner | figure | bench | second route | difference (dB) | tolerance (dB) | state |",
             "|---|---|---|---|---|---|---|", *rows]
    command = " ".join(["irismixsizer crosscheck", *argv])
    paragraph = (f", on the extracted netlists of the `signoff run signoff/bhmix.toml` in `{args.run}`. The "
                 "conversion bench's gain is compared with a static-LO estimate, in which LOA and LOB are frozen at "
                 f"{frozen.PHASES} phases over half an LO period and an .ac run at 10 MHz gives the gain envelope, whose "
                 "cos 2θ coefficient over two is the conversion gain. It is also compared with the gain of the noise "
                 "bench's own transient, to which the noise bench refers its NF. The fitted IIP3 is compared with a "
                 "direct read of IM3 at the lowest of the three levels.")
    try:
        made.document(args.out, command, "Second routes for the bench figures", paragraph, table,
                      f"{misses} of {len(rows)} comparisons miss their tolerance.")
    except OSError as error:
        print(f"irismixsizer crosscheck: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    print("\n".join(table))
    print(f"{misses} of {len(rows)} comparisons miss their tolerance; wrote {args.out}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
