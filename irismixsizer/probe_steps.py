import argparse
import re
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import made, measure, reduce
from .crosscheck import CrosscheckError, printed

CORNER = "typ"
METHODS = ("spline", "linearize")
BENCHES = ("conversion", "twotone")
FIGURES = {"conversion": ("gain_db", "output_offset_mv"), "twotone": ("iip3_dbm",)}
UNITS = {"gain_db": "dB", "output_offset_mv": "mV", "iip3_dbm": "dBm"}

# the bench's post prints its figures at four decimals
PRINTED = "{:.4f}"
REFUSAL = f"more than the {measure.SOLVER_STEP * 1e12:.4g} ps that the benches allow"
GRID_MATCH = 1e-6


class ProbeError(ValueError):
    pass


class Variant(NamedTuple):
    bench: str
    method: str
    step: float

    @property
    def name(self):
        return f"{self.bench}_{self.method}_{self.step * 1e12:.1f}".replace(".", "p")


# largest steps in units of the 12.2 ps grid
CONVERSION_STEPS = (1, 1.5, 2, 3, 4)
TWOTONE_STEPS = (2, 3)
VARIANTS = {variant.name: variant for variant in
            [Variant("conversion", method, factor * measure.TIME_STEP)
             for method in METHODS for factor in CONVERSION_STEPS]
            + [Variant("twotone", "spline", factor * measure.TIME_STEP) for factor in TWOTONE_STEPS]}


class Result(NamedTuple):
    variant: Variant
    figures: dict
    widest_step: float
    wall_seconds: float


def number(seconds):
    return f"{seconds:.12g}"


def is_tran(line):
    return re.match(r"\.?tran\b", line.strip(), re.IGNORECASE) is not None


def is_wrdata(line):
    return re.match(r"wrdata\b", line.strip(), re.IGNORECASE) is not None


def only_line(lines, test, what):
    found = [index for index, line in enumerate(lines) if test(line)]
    if len(found) != 1:
        raise ProbeError(f"the deck holds {len(found)} {what} lines, exactly one is needed")
    return found[0]


def edit_deck(text, variant):
    """The deck with its tran line set to the variant's largest step, and linearize before wrdata where asked."""
    lines = text.splitlines()
    index = only_line(lines, is_tran, "tran")
    words = lines[index].split()
    if len(words) != 3:
        raise ProbeError(f"the tran line {lines[index].strip()!r} is not 'tran STEP STOP'")
    stop = words[2]
    if variant.method == "linearize":
        lines[index] = f"tran {number(measure.TIME_STEP)} {stop} 0 {number(variant.step)}"
        lines.insert(only_line(lines, is_wrdata, "wrdata"), "linearize")
    else:
        lines[index] = f"tran {number(variant.step)} {stop}"
    return "\n".join(lines) + "\n"


def variant_named(name):
    if name not in VARIANTS:
        raise ProbeError(f"no variant {name!r}; the variants are {', '.join(VARIANTS)}")
    return VARIANTS[name]


def make_views(variant, views, root="."):
    """A views folder with the committed cell and benches, the variant's bench deck edited."""
    root, views = Path(root), Path(views)
    deck = root / "benches" / f"{variant.bench}.sp"
    try:
        edited = edit_deck(deck.read_text(), variant)
        (views / "cells").mkdir(parents=True, exist_ok=True)
        (views / "benches").mkdir(parents=True, exist_ok=True)
        shutil.copy(root / "cells" / "bhmix.spice", views / "cells" / "bhmix.spice")
        for bench in sorted((root / "benches").glob("*.sp")):
            shutil.copy(bench, views / "benches" / bench.name)
    except ProbeError as error:
        raise ProbeError(f"{deck}: {error}") from None
    except OSError as error:
        raise ProbeError(f"cannot make the views in {views} ({error})") from None
    (views / "benches" / deck.name).write_text(edited)
    return views / "benches" / deck.name


# run folders

def body(path):
    """The lines of a netlist that are not comments or blank."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ProbeError(f"{path}: cannot be read ({error.strerror})") from None
    return reduce.circuit_lines(text)


def widest_step(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise ProbeError("the time scale holds fewer than two points")
    return float(np.max(np.diff(time)))


def raw_time(path):
    try:
        return np.loadtxt(path, skiprows=1, usecols=0, ndmin=1)
    except (OSError, ValueError) as error:
        raise ProbeError(f"{path}: cannot read its time scale ({error})") from None


def checked_deck(folder, variant, expected):
    lines = body(folder / "run.sp")
    try:
        index = only_line(lines, is_tran, "tran")
    except ProbeError as error:
        raise ProbeError(f"{folder / 'run.sp'}: {error}") from None
    if lines[index] != expected:
        raise ProbeError(f"{folder / 'run.sp'}: the tran line is {lines[index]!r}, not {expected!r}")
    linearized = [line for line in lines if line.lower() == "linearize"]
    wanted = variant.method == "linearize"
    if len(linearized) != wanted or (wanted and not is_wrdata(lines[lines.index("linearize") + 1])):
        raise ProbeError(f"{folder / 'run.sp'}: the {variant.method} deck must hold "
                         f"{'one linearize line just before wrdata' if wanted else 'no linearize line'}")


def wall_seconds(folder):
    """ngspice's wall time, from the write of its command file to the last write of its log."""
    try:
        start = (folder / "run.log.cmd").stat().st_mtime
        end = (folder / "run.log").stat().st_mtime
    except OSError as error:
        raise ProbeError(f"{folder}: no ngspice command file or log ({error.strerror})") from None
    if end <= start:
        raise ProbeError(f"{folder}: run.log was last written before run.log.cmd")
    return end - start


def read_run(variant, run, expected_tran, reduced_body):
    folder = Path(run) / "spec" / variant.bench / CORNER
    if not folder.is_dir():
        raise ProbeError(f"{folder} does not exist: {run} holds no {variant.bench} run at {CORNER}")
    checked_deck(folder, variant, expected_tran)
    if body(folder / "cells.spice") != reduced_body:
        raise ProbeError(f"{folder / 'cells.spice'}: the netlist simulated is not the reduced netlist")
    try:
        errors = [line for line in (folder / "run.log").read_text().splitlines()
                  if re.match(r"\s*error\b", line, re.IGNORECASE)]
    except OSError as error:
        raise ProbeError(f"{folder / 'run.log'}: cannot be read ({error.strerror})") from None
    if errors:
        raise ProbeError(f"{folder / 'run.log'}: ngspice reported {errors[0].strip()!r}")

    path = folder / f"{variant.bench}.txt"
    time = raw_time(path)
    if variant.method == "linearize":
        step, _, offset = measure.grid_offsets(time)
        if offset > measure.GRID_TOLERANCE or abs(step / measure.TIME_STEP - 1) > GRID_MATCH:
            raise ProbeError(f"{path}: the points are not on the {measure.TIME_STEP * 1e12:.4g} ps grid, "
                             f"so linearize did not run")
    try:
        figures = measure.MEASUREMENTS[variant.bench](measure.read_waveform(path, variant.step))
    except measure.MeasureError as error:
        raise ProbeError(str(error)) from None
    figures = {name: figures[name] for name in FIGURES[variant.bench]}

    post = folder / "post.log"
    # linearize leaves a uniform file, which the post reads at any largest step
    if variant.method == "spline" and variant.step > measure.SOLVER_STEP * (1 + measure.STEP_TOLERANCE):
        text = post.read_text() if post.is_file() else ""
        if REFUSAL not in text:
            raise ProbeError(f"{post}: the bench's post did not refuse a step of {variant.step * 1e12:.4g} ps")
    else:
        try:
            posted = printed(post, FIGURES[variant.bench])
        except CrosscheckError as error:
            raise ProbeError(str(error)) from None
        for name, value in figures.items():
            if PRINTED.format(value) != PRINTED.format(posted[name]):
                raise ProbeError(f"{post}: the bench printed {name} = {posted[name]}, the probe reads "
                                 f"{PRINTED.format(value)}")
    return Result(variant, figures, widest_step(time), wall_seconds(folder))


def order(result):
    variant = result.variant
    return BENCHES.index(variant.bench), variant.step, METHODS.index(variant.method)


def tables(results):
    results = sorted(results, key=order)
    conversion = ["| Largest step | Onto the 12.2 ps grid by | gain_db | output_offset_mv | Widest solver step "
                  "| Wall time |", "|---|---|---|---|---|---|"]
    twotone = ["| Largest step | Onto the 12.2 ps grid by | iip3_dbm | Widest solver step | Wall time |",
               "|---|---|---|---|---|"]
    for result in results:
        variant = result.variant
        method = "cubic spline" if variant.method == "spline" else "linearize"
        widest = f"{result.widest_step * 1e12:.2f} ps" if variant.method == "spline" else "not written"
        values = " | ".join(f"{PRINTED.format(result.figures[name])} {UNITS[name]}" for name in FIGURES[variant.bench])
        row = (f"| {variant.step * 1e12:.1f} ps | {method} | {values} | {widest} | "
               f"{result.wall_seconds:.1f} s |")
        (conversion if variant.bench == "conversion" else twotone).append(row)
    return conversion, twotone


def reduction_header(reduced, gds):
    try:
        first = Path(reduced).read_text().splitlines()[0]
        digest = reduce.gds_digest(gds)
    except (OSError, IndexError, reduce.ReduceError) as error:
        raise ProbeError(f"cannot read {reduced} and {gds} ({error})") from None
    named = reduce.named_layout(first)
    if named is None:
        raise ProbeError(f"{reduced}: the first line names no reduction of a GDS by its sha256")
    if named != digest:
        raise ProbeError(f"{reduced} is the reduction of another layout than {gds}")
    return first.removeprefix("* ")


def read_load(path):
    """The probe's jobs, cores and load averages, as the Makefile wrote them."""
    try:
        pairs = [line.split(maxsplit=1) for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ProbeError(f"{path}: cannot be read ({error.strerror})") from None
    load = {pair[0]: pair[1] for pair in pairs if len(pair) == 2}
    missing = [key for key in ("jobs", "cores", "machine", "before", "after") if key not in load]
    if missing or len(load) != len(pairs):
        raise ProbeError(f"{path}: needs one line each of jobs, cores, machine, before and after")
    for key in ("jobs", "cores", "machine"):
        if not re.fullmatch(r"[1-9]\d*", load[key]):
            raise ProbeError(f"{path}: {key} {load[key]!r} is not a count")
    for key in ("before", "after"):
        if not re.fullmatch(r"\d+\.\d+ \d+\.\d+ \d+\.\d+", load[key]):
            raise ProbeError(f"{path}: {key} {load[key]!r} is not three load averages")
    return load


def collect(root, reduced, root_tree="."):
    root = Path(root)
    if not root.is_dir():
        raise ProbeError(f"{root} does not exist or is not a folder; run make probe-steps")
    reduced_body = body(reduced)
    found = sorted(path.name for path in root.iterdir() if path.is_dir())
    unknown = [name for name in found if name not in VARIANTS]
    if unknown:
        raise ProbeError(f"{root} holds folders of no variant: {', '.join(unknown)}")
    missing = [name for name in VARIANTS if name not in found]
    if missing:
        raise ProbeError(f"{root} holds no run of {', '.join(missing)}")
    results = []
    for name in found:
        variant = VARIANTS[name]
        deck = Path(root_tree) / "benches" / f"{variant.bench}.sp"
        try:
            edited = edit_deck(deck.read_text(), variant).splitlines()
        except OSError as error:
            raise ProbeError(f"{deck}: cannot be read ({error.strerror})") from None
        except ProbeError as error:
            raise ProbeError(f"{deck}: {error}") from None
        tran = next(line.strip() for line in edited if is_tran(line))
        results.append(read_run(variant, root / name / "run", tran, reduced_body))
    return results


def document_paragraph(header, load):
    return (". `make probe-steps` wrote a views folder for each row, a copy of the committed `cells/bhmix.spice` and "
            "benches in which only the bench's tran line is edited, and ran `signoff sim signoff/bhmix.toml BENCH "
            f"--corner {CORNER} -D views=build/probe_steps/VARIANT/views --out build/probe_steps/VARIANT/run` on it. "
            "signoff simulated the netlist that it signs off, Magic's resistance and capacitance extraction reduced "
            f"at 0.1% (`build/reduced/bhmix.spice`), whose first line reads \"{header}\". The netlist of every run "
            "was checked equal to that file, and its deck to the edited tran line. A cubic spline row runs "
            "`tran H STOP`, for which ngspice's largest step tmax defaults to the smaller of tstep and "
            "(tstop - tstart)/50, which is H, and the measurement puts the solver's points on the 12.2 ps grid "
            f"with a cubic spline. A linearize row runs `tran {number(measure.TIME_STEP)} STOP 0 H` with "
            "`linearize` before `wrdata`, which interpolates every vector linearly onto the grid of tstep "
            "(12.2 ps) from tstart to tstop. The figures are read by `irismixsizer.measure`, as the bench's post "
            "reads them, with the row's largest step as the limit of the solver's step. Up to 24.4 ps the post's "
            "printed value was checked equal, as it was for every linearize row, whose file is uniform, and above "
            "24.4 ps the post refused the cubic spline row's file, as it must. The wall "
            "time is that of ngspice, from its command file to the last write of its log, with one thread for "
            f"each run and {load['jobs']} runs at a time on {load['cores']} of the machine's {load['machine']} "
            f"cores. The machine's load averages over 1, 5 and 15 min were {load['before']} before the runs and "
            f"{load['after']} at their end, which includes the probe's own runs.")


def closing_line(results):
    found = {(result.variant.bench, result.variant.method, round(result.variant.step / measure.TIME_STEP, 1)):
             result.figures for result in results}
    gain = found[("conversion", "spline", 3.0)]["gain_db"] - found[("conversion", "spline", 2.0)]["gain_db"]
    iip3 = found[("twotone", "spline", 3.0)]["iip3_dbm"] - found[("twotone", "spline", 2.0)]["iip3_dbm"]
    return (f"From a largest step of 24.4 ps to one of 36.6 ps, gain_db moves by {gain:+.4f} dB and iip3_dbm by "
            f"{iip3:+.4f} dB at {CORNER}.")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m irismixsizer.probe_steps",
                                     description="the bench figures against the solver's largest step")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write a variant's views folder")
    deck.add_argument("variant", choices=list(VARIANTS))
    deck.add_argument("--views", required=True)
    report = commands.add_parser("report", help="read the run folders and write the document")
    report.add_argument("folder", help="the folder of the variants, each with its run folder")
    report.add_argument("--reduced", default="build/reduced/bhmix.spice")
    report.add_argument("--gds", default="build/gds/bhmix.gds")
    report.add_argument("--out", default="doc/probe_steps.md")
    args = parser.parse_args(argv)

    try:
        if args.command == "deck":
            print(f"wrote {make_views(VARIANTS[args.variant], args.views)}")
            return 0
        header = reduction_header(args.reduced, args.gds)
        load = read_load(Path(args.folder) / "load.txt")
        results = collect(args.folder, args.reduced)
    except ProbeError as error:
        print(f"probe_steps: {error}", file=sys.stderr)
        return 1

    conversion, twotone = tables(results)
    table = [*conversion, "", *twotone]
    command = " ".join(["python -m irismixsizer.probe_steps", *argv])
    paragraph = document_paragraph(header, load)
    closing = closing_line(results)
    try:
        made.document(args.out, command, "Bench figures against the solver's largest step", paragraph, table,
                      closing)
    except OSError as error:
        print(f"probe_steps: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    print("\n".join(table))
    print(closing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
