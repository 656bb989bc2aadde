import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import curve_fit

from . import made, measure, reduce
from .measure import MeasureError


class Probe(NamedTuple):
    name: str
    about: str
    lo_db: float = 0.0
    extra_vb_f: float = 0.0
    hold_vb: bool = False


# probe decks, rendered by irismixsizer netlist into build/probes
PROBES = (
    Probe("drift", ""),
    Probe("drift_vb_held", "VB held at its LO-off value by a source", hold_vb=True),
    Probe("drift_vb_25p", "25 pF more on VB", extra_vb_f=25e-12),
    Probe("drift_lo_6db", "the LO 6 dB lower", lo_db=-6.0),
)
STOP = 500e-9
FILE = "drift.txt"
VB, EA, EB = "v(xdut.vb)", "v(xdut.ea)", "v(xdut.eb)"
SUPPLY = "i(vdd)"
COLUMNS = (VB, EA, EB, *measure.OUTPUT, SUPPLY)

# averages over whole LO periods that end at each time
PERIOD = 1 / measure.LO_FREQUENCY
AVERAGE_LENGTH = PERIOD
TIMES = (5e-9, 50e-9, 100e-9, 200e-9, 400e-9)
FINAL = 400e-9
PERIOD_TOLERANCE = 1e-6

# OUTP - OUTN must stay within this of its value at FINAL
SETTLE_LIMIT = 1e-5

# the fast part (output node and tails, 1.3 to 3 ns) is over long before the fit starts
FIT_START = 20e-9
FIT_MARGIN = 10

# LO ripple on VB, over 15 periods (12.5 ns, a whole number of grid steps) ending at FINAL
RIPPLE_LENGTH = 15 * PERIOD

# run folders of make probe-drift under its folder: (label, corner, seed, probe, waveform file)
SEEDS = (1, 2, 3, 4)
RUNS = (
    ("typ", "typ", None, "drift", "plain/spec/drift/typ"),
    ("slow", "slow", None, "drift", "plain/spec/drift/slow"),
    *((f"typ, seed {seed}", "typ", seed, "drift", f"mismatch/spec/drift/typ_sample_{seed}") for seed in SEEDS),
    *((probe.name, "typ", None, probe.name, f"variants/spec/{probe.name}/typ") for probe in PROBES[1:]),
)


class Fit(NamedTuple):
    time_constant: float
    amplitude: float
    final: float
    residual: float


def whole_periods(length, period=PERIOD):
    length = measure.finite("length", length, positive=True)
    periods = length / period
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE * max(count, 1):
        raise MeasureError(f"a window of {length * 1e9:.6g} ns holds {periods:.6f} LO periods, not a whole number")
    return count


def integral(time, values):
    """Antiderivative of the cubic spline through a uniform time scale."""
    measure.grid_step(time)
    values = measure.finite_row("the values", values)
    if values.shape != np.shape(time):
        raise MeasureError(f"the values have shape {values.shape}, the time scale {np.shape(time)}")
    return CubicSpline(time, values).antiderivative()


def averages(time, values, ends, length=AVERAGE_LENGTH):
    """Mean of the values over whole LO periods that end at each of ends."""
    whole_periods(length)
    time = np.asarray(time, dtype=float)
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    slack = 1e-6 * measure.grid_step(time)
    outside = ends[(ends - length < time[0] - slack) | (ends > time[-1] + slack)]
    if outside.size:
        raise MeasureError(f"an average over {length * 1e9:.6g} ns ending at {outside[0] * 1e9:.6g} ns is not inside "
                           f"the time scale from {time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns")
    antiderivative = integral(time, values)
    return (antiderivative(ends) - antiderivative(ends - length)) / length


def settling(time, values, final=FINAL, limit=SETTLE_LIMIT, length=AVERAGE_LENGTH):
    """Time from which the averages stay within limit of the average at final, up to final."""
    time = np.asarray(time, dtype=float)
    step = measure.grid_step(time)
    ends = time[(time >= time[0] + length - 1e-6 * step) & (time <= final + 1e-6 * step)]
    if ends.size == 0:
        raise MeasureError(f"no average over {length * 1e9:.6g} ns ends by {final * 1e9:g} ns")
    reference = averages(time, values, final, length)[0]
    outside = np.flatnonzero(np.abs(averages(time, values, ends, length) - reference) > limit)
    if outside.size == 0:
        return float(ends[0])
    last = int(outside[-1])
    if last + 1 == ends.size:
        raise MeasureError(f"the average ending at {ends[last] * 1e9:.6g} ns is still more than {limit:g} from "
                           f"its value at {final * 1e9:g} ns")
    return float(ends[last + 1])


def exponential(time, final, amplitude, time_constant):
    return final + amplitude * np.exp(-time / time_constant)


def time_constant(time, values, start=FIT_START, length=AVERAGE_LENGTH):
    """Fit of final + amplitude exp(-(t - start) / tau) to the averages of every LO period from start."""
    time = np.asarray(time, dtype=float)
    count = math.floor((time[-1] - start) / length + 1e-6)
    if count < 4:
        raise MeasureError(f"fewer than four LO periods lie between {start * 1e9:g} ns and the end of the run")
    ends = start + length * np.arange(1, count + 1)
    means = averages(time, values, ends, length)
    since = ends - start
    span = float(since[-1])
    guess = (means[-1], means[0] - means[-1], span / 5)
    try:
        found, _ = curve_fit(exponential, since, means, p0=guess, maxfev=10000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the exponential fit from {start * 1e9:g} ns did not converge ({error})") from None
    final, amplitude, tau = (float(value) for value in found)
    if not 0 < tau < span:
        raise MeasureError(f"the exponential fit from {start * 1e9:g} ns gives a time constant of {tau * 1e9:.4g} ns, "
                           f"outside the {span * 1e9:.4g} ns that it spans")
    residual = float(np.sqrt(np.mean((means - exponential(since, *found)) ** 2)))
    if abs(amplitude) < FIT_MARGIN * residual:
        raise MeasureError(f"the exponential fit from {start * 1e9:g} ns leaves an rms residual of {residual:.3g} "
                           f"against a drift of {amplitude:.3g}, less than {FIT_MARGIN:g} times as large")
    return Fit(tau, amplitude, final, residual)


def worst(settlings):
    """The label and time of the longest settling."""
    if not settlings:
        raise MeasureError("there are no settling times")
    label = max(settlings, key=lambda name: settlings[name])
    return label, settlings[label]


# one run

def nets(waveform):
    """The nets of the tables, in V and A, each as a row over the time scale."""
    positive, negative = (waveform.column(name) for name in measure.OUTPUT)
    return {"VB": waveform.column(VB), "EA": waveform.column(EA), "EB": waveform.column(EB),
            "output common mode": (positive + negative) / 2, "OUTP − OUTN": positive - negative,
            "supply current": -waveform.column(SUPPLY)}


def figures(waveform, probe):
    """LO-off values and averages at TIMES of every net, the settling of OUTP − OUTN, the LO ripple on VB and the
    fit of VB."""
    time = waveform.time
    if abs(time[0]) > 1e-15:
        raise MeasureError(f"{waveform.path}: the run starts at {time[0]:.6g} s, not at the LO-off operating point")
    values = nets(waveform)
    try:
        found = {"off": {name: float(row[0]) for name, row in values.items()},
                 "at": {name: averages(time, row, TIMES) for name, row in values.items()},
                 "settling": settling(time, values["OUTP − OUTN"]),
                 "ripple": measure.tone(time, values["VB"], measure.LO_FREQUENCY, FINAL - RIPPLE_LENGTH,
                                        RIPPLE_LENGTH).amplitude,
                 "fit": None if probe.hold_vb else time_constant(time, values["VB"])}
    except MeasureError as error:
        raise measure.located(waveform, error) from None
    return found


# run folders

class Run(NamedTuple):
    label: str
    corner: str
    seed: int
    probe: Probe
    folder: Path


def runs(root):
    probes = {probe.name: probe for probe in PROBES}
    return [Run(label, corner, seed, probes[name], Path(root) / folder) for label, corner, seed, name, folder in RUNS]


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None


def check_deck(run):
    """Refuse a run whose deck has another seed or other models than the run needs."""
    deck = read_text(run.folder / "run.sp")
    seeds = re.findall(r"^\.option\b.*\bseed=(\d+)", deck, re.MULTILINE)
    if len(seeds) != 1:
        raise MeasureError(f"{run.folder / 'run.sp'}: {len(seeds)} .option lines with a seed, one is needed")
    mismatch = bool(re.search(r"^\.lib\s.*_mismatch\s*$|mc_mm_switch\s*=\s*1", deck, re.MULTILINE | re.IGNORECASE))
    if run.seed is not None and (int(seeds[0]) != run.seed or not mismatch):
        raise MeasureError(f"{run.folder}: the deck has seed {seeds[0]} and {'the' if mismatch else 'no'} mismatch "
                           f"models, the run needs seed {run.seed} with mismatch")
    if run.seed is None and mismatch:
        raise MeasureError(f"{run.folder}: the deck has the mismatch models, the run has no seed")


def reduced_netlist(path):
    """The lines of a netlist written by irismixsizer reduce, without comments, and the sha256 of its GDS."""
    text = read_text(path)
    gds = reduce.named_layout(text)
    if gds is None:
        raise MeasureError(f"{path}: not a netlist reduced by irismixsizer reduce")
    return reduce.circuit_lines(text), gds


def measure_runs(root, reduced):
    """signoff copies the configured netlist into each run without its comments, so the copy is compared line by
    line with the reduced netlist."""
    lines, gds = reduced_netlist(reduced)
    results = []
    for run in runs(root):
        check_deck(run)
        if reduce.circuit_lines(read_text(run.folder / "cells.spice")) != lines:
            raise MeasureError(f"{run.folder / 'cells.spice'}: the circuit differs from {reduced}")
        results.append((run, figures(measure.read_waveform(run.folder / FILE), run.probe)))
    return results, gds


# document

UNITS = {"VB": ("mV", 1e3, 2), "EA": ("mV", 1e3, 2), "EB": ("mV", 1e3, 2), "output common mode": ("mV", 1e3, 2),
         "OUTP − OUTN": ("mV", 1e3, 4), "supply current": ("mA", 1e3, 4)}


def net_table(found):
    rows = ["| Net | LO off | " + " | ".join(f"{time * 1e9:g} ns" for time in TIMES) + " |",
            "|---|" + "---|" * (len(TIMES) + 1)]
    for name, (unit, scale, digits) in UNITS.items():
        cells = [found["off"][name], *found["at"][name]]
        rows.append(f"| {name} ({unit}) | " + " | ".join(f"{scale * value:.{digits}f}" for value in cells) + " |")
    return rows


def report(results, layout, root, reduced):
    by_label = {run.label: (run, found) for run, found in results}
    plain = [by_label[label] for label in ("typ", "slow")]
    seeded = [by_label[f"typ, seed {seed}"] for seed in SEEDS]
    changed = [by_label["typ"], *(by_label[probe.name] for probe in PROBES[1:])]

    fits = ["| Corner | time constant (ns) | drift from 20 ns (mV) | value at the end (mV) | rms residual (mV) |",
            "|---|---|---|---|---|"]
    for run, found in plain:
        fit = found["fit"]
        fits.append(f"| {run.corner} | {fit.time_constant * 1e9:.1f} | {fit.amplitude * 1e3:.3f} | "
                    f"{fit.final * 1e3:.2f} | {fit.residual * 1e3:.4f} |")

    label, longest = worst({run.label: found["settling"] for run, found in plain + seeded})
    settle = ["| Corner | mismatch | OUTP − OUTN at 400 ns (mV) | at 50 ns less at 400 ns (mV) | "
              "settled after (ns) |", "|---|---|---|---|---|"]
    for run, found in plain + seeded:
        difference = found["at"]["OUTP − OUTN"]
        late = difference[TIMES.index(50e-9)] - difference[-1]
        sample = f"seed {run.seed}" if run.seed else "none"
        settle.append(f"| {run.corner} | {sample} | {difference[-1] * 1e3:.4f} | {late * 1e3:+.4f} | "
                      f"{found['settling'] * 1e9:.1f} |")

    experiments = ["| Change at typ | LO ripple on VB (mV peak) | VB, 5 ns less 400 ns (mV) | "
                   "EA, 5 ns less 400 ns (mV) | VB time constant (ns) |", "|---|---|---|---|---|"]
    for run, found in changed:
        vb, ea = found["at"]["VB"], found["at"]["EA"]
        tau = "held" if found["fit"] is None else f"{found['fit'].time_constant * 1e9:.1f}"
        experiments.append(f"| {run.probe.about or 'none'} | {found['ripple'] * 1e3:.2f} | "
                           f"{(vb[0] - vb[-1]) * 1e3:.3f} | {(ea[0] - ea[-1]) * 1e3:.3f} | {tau} |")

    paragraph = (
        f" from the runs under `{root}` that `make probe-drift` writes. Each run is `signoff sim` of a probe deck "
        "rendered by `irismixsizer netlist` into `build/probes` from `irismixsizer/templates/drift.sp.j2`, on the "
        f"reduced extraction `{reduced}` of the layout with sha256 {layout[:12]}, which each run's copy of the "
        "netlist matches line by line. The LO is on from "
        "t = 0 at the nominal drive and the RF source is at 0 V, with the balun and load of the conversion bench. "
        f"The solver steps at most {measure.SOLVER_STEP * 1e12:.4f} ps for {STOP * 1e9:g} ns. The LO-off values are "
        "the dc solution at t = 0, where the LO source is at 0 V. Every other value is the mean over the LO period "
        f"({PERIOD * 1e9:.4f} ns) that ends at the time named, integrated on a cubic spline of the waveform. The "
        "first table holds the typical corner and the second the slow corner, both without mismatch.")
    table = [
        *net_table(by_label["typ"][1]), "", *net_table(by_label["slow"][1]), "",
        "## Time constant of VB", "",
        f"A single exponential is fitted to the period means of VB from {FIT_START * 1e9:g} ns to the end of the run, "
        "so the fast part of the drift is left out.", "", *fits, "",
        "## Settling of OUTP − OUTN", "",
        f"OUTP − OUTN is settled once its period mean stays within {SETTLE_LIMIT * 1e3:g} mV of the mean at "
        f"{FINAL * 1e9:g} ns. The mismatch runs are `signoff sim --samples 4` at typ, which draws the kit's mismatch "
        f"with seeds {', '.join(map(str, SEEDS))}, as the seed option of each deck shows. The longest settling is "
        f"{longest * 1e9:.1f} ns ({label}). The settling of the gain was not measured, since the deck has no RF.",
        "", *settle, "",
        "## Changes of the deck", "",
        f"The LO ripple is the 1.2 GHz amplitude on VB over the {RIPPLE_LENGTH * 1e9:g} ns before {FINAL * 1e9:g} ns. "
        "The source that holds VB is tied to it through 1 mΩ after the operating point, so VB has no fitted time "
        "constant there.", "", *experiments]
    closing = ("Not run: the fast and the two mixed corners, mismatch at slow, and the replica base fed through "
               "100 Ω and 50 pF or every npn13G2 without self-heating, which need edits of the extracted netlist or "
               "the models.")
    return paragraph, table, closing


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m irismixsizer.drift",
                                     description="measure the bias drift of the make probe-drift runs")
    parser.add_argument("root", help="folder of the runs (build/probe_drift)")
    parser.add_argument("--reduced", default="build/reduced/bhmix.spice", help="the netlist that the runs simulated")
    parser.add_argument("--out", default="doc/probe_drift.md")
    args = parser.parse_args(argv)

    try:
        results, layout = measure_runs(args.root, args.reduced)
    except MeasureError as error:
        print(f"irismixsizer drift: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python -m irismixsizer.drift", *argv])
    paragraph, table, closing = report(results, layout, args.root, args.reduced)
    try:
        made.document(args.out, command, "Bias drift after the LO starts", paragraph, table, closing)
    except OSError as error:
        print(f"irismixsizer drift: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
