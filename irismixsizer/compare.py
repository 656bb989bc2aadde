import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

from . import made
from .crosscheck import CrosscheckError, printed

# a faster deck must be shown on both, whatever else is compared
REQUIRED_CORNERS = ("typ", "slow")

GAIN_TOLERANCE_DB = 0.05
NF_TOLERANCE_DB = 0.05
IIP3_TOLERANCE_DB = 0.2
SUPPLY_TOLERANCE = 0.005  # fraction of the reference
OFFSET_TOLERANCE_MV = 0.01
HEADROOM_TOLERANCE_V = 0.002


class Figure(NamedTuple):
    name: str
    bench: str
    log: str
    unit: str
    tolerance: float
    relative: bool = False


FIGURES = (
    Figure("gain_db", "conversion", "post.log", "dB", GAIN_TOLERANCE_DB),
    Figure("nf_dsb_db", "noise", "command.log", "dB", NF_TOLERANCE_DB),
    Figure("iip3_dbm", "twotone", "post.log", "dB", IIP3_TOLERANCE_DB),
    Figure("idd_ma", "conversion", "run.log", "mA", SUPPLY_TOLERANCE, relative=True),
    Figure("outp_minus_outn_mv", "conversion", "post.log", "mV", OFFSET_TOLERANCE_MV),
    Figure("emitter_min_v", "conversion", "run.log", "V", HEADROOM_TOLERANCE_V),
    Figure("tail_vds_min", "conversion", "run.log", "V", HEADROOM_TOLERANCE_V),
)


class CompareError(ValueError):
    pass


def read(run, corner):
    """Every figure of FIGURES at one corner of a signoff sim run folder, each log read once."""
    run = Path(run)
    if not run.is_dir():
        raise CompareError(f"{run} does not exist or is not a folder")
    logs = {}
    for figure in FIGURES:
        logs.setdefault((figure.bench, figure.log), []).append(figure.name)
    found = {}
    for (bench, log), names in logs.items():
        folder = run / "spec" / bench / corner
        if not folder.is_dir():
            raise CompareError(f"{folder} does not exist: {run} holds no {bench} run at {corner}")
        try:
            found.update(printed(folder / log, names))
        except CrosscheckError as error:
            raise CompareError(str(error)) from None
    return found


def row(corner, figure, reference, new):
    difference = new - reference
    if figure.relative:
        if reference == 0:
            raise CompareError(f"the reference {figure.name} at {corner} is 0, so no relative difference exists")
        moved = difference / abs(reference)
        shown = f"{difference:+.4g} {figure.unit} ({100 * moved:+.3g} %)"
        allowed = f"{100 * figure.tolerance:g} %"
    else:
        moved = difference
        shown = f"{difference:+.4g} {figure.unit}"
        allowed = f"{figure.tolerance:g} {figure.unit}"
    state = "within" if abs(moved) <= figure.tolerance else "MISS"
    return f"| {corner} | {figure.name} | {reference:.6g} | {new:.6g} | {shown} | {allowed} | {state} |", state


def compare(reference, new, corners):
    rows, misses = [], 0
    for corner in corners:
        before, after = read(reference, corner), read(new, corner)
        for figure in FIGURES:
            text, state = row(corner, figure, before[figure.name], after[figure.name])
            rows.append(text)
            misses += state == "MISS"
    return rows, misses


def corner_list(text):
    corners = [name for name in text.split(",") if name]
    bad = [name for name in corners if not re.fullmatch(r"\w+", name)]
    if bad:
        raise argparse.ArgumentTypeError(f"not a corner name: {', '.join(bad)}")
    if len(set(corners)) != len(corners):
        raise argparse.ArgumentTypeError(f"a corner is named twice in {text}")
    missing = [name for name in REQUIRED_CORNERS if name not in corners]
    if missing:
        raise argparse.ArgumentTypeError(f"the corners must include {', '.join(REQUIRED_CORNERS)}; "
                                         f"{', '.join(missing)} is missing")
    return corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="irismixsizer compare",
                                     description="compare the bench figures of two signoff sim run folders")
    parser.add_argument("reference", help="run folder of the reference decks")
    parser.add_argument("new", help="run folder of the decks under test")
    parser.add_argument("--corners", type=corner_list, default=list(REQUIRED_CORNERS),
                        help="comma-separated corners, at least typ,slow")
    parser.add_argument("--out", default="doc/compare_decks.md")
    args = parser.parse_args(argv)
    # a folder compared with itself would pass every row and show nothing
    if Path(args.reference).resolve() == Path(args.new).resolve():
        parser.error("the reference and the new run are the same folder")

    try:
        rows, misses = compare(args.reference, args.new, args.corners)
    except CompareError as error:
        print(f"irismixsizer compare: {error}", file=sys.stderr)
        return 1
    table = ["| corner | figure | reference | new | difference | tolerance | state |",
             "|---|---|---|---|---|---|---|", *rows]
    summary = f"{misses} of {len(rows)} figures move more than their tolerance"

    named = " and ".join([", ".join(args.corners[:-1]), args.corners[-1]])
    command = " ".join(["irismixsizer compare", *argv])
    paragraph = (f". The reference run in `{args.reference}` and the new run in `{args.new}` each hold the "
                 f"conversion, two-tone and noise benches of `signoff sim signoff/bhmix.toml` at the {named} corners. "
                 "The figures are read from the printed lines of the benches' logs. The difference is the new value "
                 "less the reference. The supply current is held to a tolerance relative to the reference and every "
                 "other figure to an absolute one. The run folders do not record the commit or the netlist they were "
                 "made from.")
    try:
        made.document(args.out, command, "Bench figures of two deck versions", paragraph, table, f"{summary}.")
    except OSError as error:
        print(f"irismixsizer compare: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    print("\n".join(table))
    print(summary)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
