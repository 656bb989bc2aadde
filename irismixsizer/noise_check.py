"""The independent check of the noise engine: a transient with the real LO and trnoise sources.

Each dominant noise source of the block (the four pair transistors, both tails, both bleeders
and both RT resistors) is referred, at each frozen LO phase of the engine, to one current
injection across the device: its squared output noise over the squared transfer of that
injection to the output at f_b. The block is then driven by the bench's LO in a transient in
which ngspice's devices are noiseless, and each source is a trnoise current at its injection
whose amplitude follows the instantaneous LO, (v(LOA) + v(LOB) - 2 v(VB)) / 2 V_LO = cos theta (both
bases take the LO in phase, as in the engine's frozen runs), through a
table of the referred density over the frozen phases. The 50 ohm RF source is a trnoise voltage
of 4kT R_S in series with its resistor, so it reaches the pins through the balun and the pairs
at every band as a signal does. The baseband density of the output, averaged over seeds, is
compared with the engine's folded figure for the same groups, and a second set of seeds with the
source alone tests the engine's source bands, whose signal sidebands form the NF's denominator.

It is a characterisation run outside the CI gate (`make noise-check`), because trnoise does not
give one figure that a gate could hold from run to run and one run takes minutes.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from . import frozen, made, measure, noise_engine, spice
from .noise_engine import NoiseEngineError
from .theory import BOLTZMANN

LO_FREQUENCY = measure.LO_FREQUENCY
BASEBAND = measure.CONVERSION_BASEBAND

# trnoise: one-sided density 2 NA^2 NT, shaped by sinc^4(f NT) through the linear interpolation
# between its points. Every trnoise point is a breakpoint, after which ngspice cuts its step: on a
# 40 ns probe of the schematic, ten trnoise sources at the transient step made the run 2.9 times
# slower than without them, at twice the step 1.7 times. The shape is 0.66 at 8 f_LO.
TIME_STEP = 1 / (64 * LO_FREQUENCY)
NOISE_STEP = 2 * TIME_STEP
SETTLE = 100e-9
SEGMENT = 16384
BAND = (4e6, 24e6)

# the seeds' mean must lie within this of the engine; the statistical error of four seeds of
# 1 us is about 0.4 dB (one standard deviation) and is printed with each run
TOLERANCE_DB = 1.0

DEVICE_GROUPS = ("pairs", "tails", "bleeders", "rt")
CHECKED_GROUPS = (*DEVICE_GROUPS, "source")
SOURCE_RESISTANCE = 50.0

# source: (group, injection n+ n-, nets that place a device of the group in it)
SOURCES = {
    "qa1": ("pairs", ("outp", "xdut.ea"), ("outp", "loa")),
    "qa2": ("pairs", ("outn", "xdut.ea"), ("outn", "rfp")),
    "qb1": ("pairs", ("outn", "xdut.eb"), ("outn", "lob")),
    "qb2": ("pairs", ("outp", "xdut.eb"), ("outp", "rfn")),
    "ta": ("tails", ("xdut.ea", "0"), ("ea", "da")),
    "tb": ("tails", ("xdut.eb", "0"), ("eb", "db")),
    "bp": ("bleeders", ("vdd", "outp"), ("outp", "sbp")),
    "bn": ("bleeders", ("vdd", "outn"), ("outn", "sbn")),
    "rta": ("rt", ("xdut.vb", "xdut.loa"), ("loa",)),
    "rtb": ("rt", ("xdut.vb", "xdut.lob"), ("lob",)),
}


class NoiseCheckError(ValueError):
    pass


def source_of(model, nets):
    """The checked source that holds a device, or None for a device outside the checked groups."""
    group = noise_engine.classify(model, nets)
    if group not in DEVICE_GROUPS:
        return None
    if group == "pairs":
        found = [name for name, (kind, _, keys) in SOURCES.items() if kind == group and tuple(nets[:2]) == keys]
    else:
        found = [name for name, (kind, _, keys) in SOURCES.items() if kind == group and set(nets) & set(keys)]
    if len(found) != 1:
        raise NoiseCheckError(f"the {group} device with nets {' '.join(nets)} fits {len(found)} checked sources")
    return found[0]


def source_densities(densities, instances):
    """Squared output noise of each checked source, V^2/Hz, from one noise plot's onoise_* entries."""
    totals = dict.fromkeys(SOURCES, 0.0)
    for name, value in noise_engine.device_entries(densities).items():
        parts = name.split(".")
        if len(parts) < 3 or parts[1] != "xdut":
            continue
        if parts[2] not in instances:
            raise NoiseCheckError(f"the noise plot names {parts[2]!r}, which the cell netlist does not hold")
        source = source_of(*instances[parts[2]])
        if source is not None:
            if not (math.isfinite(value) and value >= 0):
                raise NoiseCheckError(f"the noise entry {name!r} is {value!r}")
            totals[source] += value**2
    empty = [name for name, value in totals.items() if value <= 0]
    if empty:
        raise NoiseCheckError(f"no device of the netlist reached the sources {', '.join(empty)}")
    return totals


def referred(output_density, transfer):
    """Current density (A^2/Hz) at an injection from an output density and the injection's transfer (V/A)."""
    output_density = np.asarray(output_density, dtype=float)
    transfer = np.abs(np.asarray(transfer, dtype=complex))
    if output_density.shape != transfer.shape or not np.all(np.isfinite(output_density)) \
            or np.any(output_density < 0) or not np.all(np.isfinite(transfer)):
        raise NoiseCheckError("an output density and its transfer must be finite, not negative and of one shape")
    if np.any(transfer <= 0):
        raise NoiseCheckError("an injection does not reach the output at some phase")
    return output_density / transfer**2


def amplitude_table(theta, density, step=NOISE_STEP):
    """(x, amplitude) points over x = cos theta from -1 to 1 for a trnoise source of rms 1 V and step NT.

    The amplitude in A/V gives the current a one-sided density of density (A^2/Hz) at each phase.
    The ends are held flat, so x just outside the phases takes the nearest phase's value.
    """
    theta = np.asarray(theta, dtype=float)
    density = np.asarray(density, dtype=float)
    if theta.shape != density.shape or theta.size < 2 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseCheckError("a density table needs two or more finite, non-negative values, one for each phase")
    if np.any(theta <= 0) or np.any(theta >= math.pi) or np.any(np.diff(theta) <= 0):
        raise NoiseCheckError("the phases must rise inside (0, pi)")
    x = np.cos(theta)[::-1]
    amplitude = np.sqrt(density / (2 * step))[::-1]
    return [(-1.0, amplitude[0]), *zip(x, amplitude), (1.0, amplitude[-1])]


def shape(frequency, step=NOISE_STEP):
    """The trnoise density at frequency over its density at dc."""
    return np.sinc(np.asarray(frequency, dtype=float) * step) ** 4


def engine_density(bands, groups=CHECKED_GROUPS, step=NOISE_STEP, baseband=BASEBAND):
    """The engine's folded output density of the groups, each band shaped as a trnoise source is."""
    total = 0.0
    for group in groups:
        if group not in bands:
            raise NoiseCheckError(f"the engine's bands hold no group {group!r}")
        value = np.asarray(bands[group], dtype=float)
        if value.ndim != 2 or value.shape[1] != 2 or not np.all(np.isfinite(value)):
            raise NoiseCheckError(f"the bands of {group} are not one finite (upper, lower) pair for each harmonic")
        harmonic = np.arange(value.shape[0]) * LO_FREQUENCY
        upper = shape(harmonic + baseband, step) if step else 1
        lower = shape(np.abs(harmonic - baseband), step) if step else 1
        total += float(np.sum(value[:, 0] * upper + value[:, 1] * lower))
    return total


def band_density(time, values, settle=SETTLE, segment=SEGMENT, band=BAND):
    """One-sided density (V^2/Hz) averaged over the band, by Welch's method after the settling time."""
    step = measure.grid_step(time)
    values = measure.finite_row("the output", values)
    if values.size != np.asarray(time).size:
        raise NoiseCheckError("the output and the time scale differ in length")
    kept = values[np.asarray(time) >= time[0] + settle]
    if kept.size < segment:
        raise NoiseCheckError(f"{kept.size} samples after {settle * 1e9:g} ns, one segment needs {segment}")
    frequency, density = signal.welch(kept, fs=1 / step, window="hann", nperseg=segment, detrend="linear",
                                      scaling="density")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise NoiseCheckError(f"no bin of {1 / (segment * step) / 1e6:.3g} MHz lies in the band")
    return float(np.mean(density[inside])), int(np.sum(inside))


def verdict(transient, engine, tolerance=TOLERANCE_DB):
    for name, value in (("transient", transient), ("engine", engine)):
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise NoiseCheckError(f"the {name} density {value!r} is not a positive number")
    difference = 10 * math.log10(transient / engine)
    return difference, "within" if abs(difference) <= tolerance else "MISS"


# decks

def referral_deck(header, netlist, lo_peak, theta):
    lines = [*noise_engine.deck_head("bhmix noise sources referred to their injections, generated by "
                                     "irismixsizer.noise_check", header, netlist),
             *frozen.bench(),
             *[f"i{name} {plus} {minus} dc 0 ac 0" for name, (_, (plus, minus), _) in SOURCES.items()], "",
             ".control", "set filetype=ascii", *frozen.levels(lo_peak, theta),
             f"noise v(outp,outn) vrf lin 1 {BASEBAND:g} {BASEBAND:g} 1", "setplot noise1", "write noise.raw all"]
    for name in SOURCES:
        lines += [f"alter i{other} acmag = {int(other == name)}" for other in SOURCES]
        lines += [f"ac lin 1 {BASEBAND:g} {BASEBAND:g}", "let out = v(outp)-v(outn)", f"write t_{name}.raw out"]
    return "\n".join([*lines, ".endc", ".end", ""])


def referral(folder, header, netlist, lo_peak, instances, count=frozen.PHASES, workers=2):
    """Referred density of each source at each phase, A^2/Hz, as name -> array over the phases."""

    def one(_, job):
        index, theta = job
        place = Path(folder) / f"phase{index:02d}"
        spice.run(place, "referral.sp", referral_deck(header, netlist, lo_peak, theta))
        plot = {name: float(abs(values[0])) for name, values in spice.read_raw(place / "noise.raw").items()}
        output = source_densities(plot, instances)
        transfer = {name: spice.vectors(place / f"t_{name}.raw", 1, ("out",))["out"][0] for name in SOURCES}
        return output, transfer

    results = noise_engine.spread(enumerate(frozen.phases(count)), one, workers)
    return {name: referred([output[name] for output, _ in results], [transfer[name] for _, transfer in results])
            for name in SOURCES}


def seeded_header(header, seed):
    """The header's lines with its seed replaced, or a seed option added."""
    text = Path(header).read_text()
    if re.search(r"^\.option\b.*\bseed\s*=", text, re.M | re.I):
        return re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", text, flags=re.I)
    return text.rstrip("\n") + f"\n.option seed={seed}\n"


def header_temperature(header):
    """The .temp of a signoff header, in kelvin."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", Path(header).read_text(), re.M | re.I)
    try:
        kelvin = float(found[-1]) + 273.15
    except (IndexError, ValueError):
        raise NoiseCheckError(f"{header} holds no readable .temp line") from None
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise NoiseCheckError(f"{header}: .temp gives {kelvin!r} K")
    return kelvin


def source_amplitude(kelvin, resistance=SOURCE_RESISTANCE, step=NOISE_STEP):
    """rms of a trnoise voltage whose one-sided density is 4kT R, the source resistor's thermal noise."""
    return math.sqrt(4 * BOLTZMANN * kelvin * resistance / (2 * step))


def transient_deck(header, netlist, source_peak, lo_peak, tables, seed, length, noise_rms=1.0, source_rms=0.0):
    """The LO-driven transient with each device source at noise_rms times its table and the RF source at source_rms."""
    stop = SETTLE + length
    bench = [line if not line.startswith("vrf ") else
             f"vrf rfs 0 dc 0 trnoise({source_rms:.9g} {NOISE_STEP:.9g} 0 0)"
             for line in noise_engine.lo_bench(source_peak)]
    lines = [f"* bhmix trnoise check, seed {seed}, generated by irismixsizer.noise_check",
             seeded_header(header, seed), ".option sparse", f".include {Path(netlist).resolve()}", "", *bench, "",
             f"bx nx 0 v = max(min((v(xdut.loa) + v(xdut.lob) - 2 * v(xdut.vb)) / {2 * lo_peak:.9g}, 1), -1)"]
    for name, (_, (plus, minus), _) in SOURCES.items():
        points = ", ".join(f"{x:.9g}, {a:.9g}" for x, a in tables[name])
        lines += [f"vnz{name} nz{name} 0 dc 0 trnoise({noise_rms:g} {NOISE_STEP:.9g} 0 0)",
                  f"b{name} {plus} {minus} i = pwl(v(nx), {points}) * v(nz{name})"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"tran {TIME_STEP:.9g} {stop:.9g}",
              "linearize v(outp) v(outn)", "wrdata out.txt v(outp) v(outn)", ".endc", ".end", ""]
    return "\n".join(lines)


def run_transient(folder, text):
    """One transient, bounded by its length rather than by a time limit, and its band density."""
    spice.run(folder, "run.sp", text)
    waveform = measure.read_waveform(Path(folder) / "out.txt")
    return band_density(waveform.time, waveform.differential(*measure.OUTPUT))


# the run

def run_folder(run, corner):
    folder = Path(run) / "spec" / "noise" / corner
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseCheckError(f"{path} does not exist: run 'signoff run signoff/bhmix.toml' first")
    spiceinit = Path(run) / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise NoiseCheckError(f"{spiceinit} does not exist: {run} is not a signoff run")
    return header, netlist, spiceinit.parent


def check(run, corner, out, seeds, source_seeds, length, workers):
    header, netlist, spice_folder = run_folder(run, corner)
    os.environ["SIGNOFF_DIR"] = str(spice_folder.resolve())
    out = Path(out)
    instances = noise_engine.cell_lines(netlist)
    source_peak, rf_amplitude = noise_engine.bench_levels()
    result, bands = noise_engine.analyse(out / "engine", header, netlist, source_peak, rf_amplitude)
    lo_peak = result["lo_peak_mv"] / 1e3
    densities = referral(out / "referral", header, netlist, lo_peak, instances, workers=workers)
    tables = {name: amplitude_table(frozen.phases(), value) for name, value in densities.items()}
    source = source_amplitude(header_temperature(header))
    runs = [(f"seed{seed}", seed, 1.0, source) for seed in range(1, seeds + 1)]
    runs += [(f"source{seed}", 100 + seed, 0.0, source) for seed in range(1, source_seeds + 1)]
    runs += [("floor", 1, 0.0, 0.0)]

    def one(_, item):
        name, seed, rms, source_rms = item
        return run_transient(out / name, transient_deck(header, netlist, source_peak, lo_peak, tables, seed, length,
                                                         rms, source_rms))

    found = dict(zip([name for name, _, _, _ in runs], noise_engine.spread(runs, one, workers)))
    return {"lo_peak": lo_peak, "result": result, "bands": bands, "densities": densities, "found": found}


def mean_and_error(values):
    """Mean of the seeds' densities and the standard error of the mean in dB, from their scatter."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise NoiseCheckError(f"{len(values)} seeds give no scatter, two or more are needed")
    mean = float(np.mean(values))
    return mean, 10 * math.log10(1 + float(np.std(values, ddof=1)) / math.sqrt(len(values)) / mean)


def frozen_source(bands, result):
    """The engine's bands with the source's signal sidebands at the frozen conversion, as before the referral."""
    ratio = 10 ** ((result["signal_gain_db"] - result["static_gain_db"]) / 20)
    return noise_engine.refer(bands, 1 / ratio)


def report(outcome, args, argv):
    bands, found, result = outcome["bands"], outcome["found"], outcome["result"]
    mean, error_db = mean_and_error([value for name, (value, _) in found.items() if name.startswith("seed")])
    source_mean, source_error_db = mean_and_error([value for name, (value, _) in found.items()
                                                   if name.startswith("source")])
    engine = engine_density(bands)
    engine_flat = engine_density(bands, step=0)
    difference, state = verdict(mean, engine)
    engine_source = engine_density(bands, ("source",))
    engine_source_frozen = engine_density(frozen_source(bands, result), ("source",))
    source_difference, source_state = verdict(source_mean, engine_source)
    frozen_difference = 10 * math.log10(source_mean / engine_source_frozen)
    commit = made.commit(args.doc)
    command = f"python -m irismixsizer.noise_check {' '.join(argv)}"
    rows = []
    for name, value in outcome["densities"].items():
        group = SOURCES[name][0]
        rows.append(f"| {name} | {group} | {' '.join(SOURCES[name][1])} | {1e24 * value.min():.4g} | "
                    f"{1e24 * value.max():.4g} |")
    seed_rows = [f"| {name} | {1e18 * value:.4f} | {bins} |" for name, (value, bins) in found.items()]
    groups = " + ".join(CHECKED_GROUPS)
    share = sum(result[f"share_{group}_pct"] for group in CHECKED_GROUPS)
    seeds = sum(name.startswith("seed") for name in found)
    source_seeds = sum(name.startswith("source") for name in found)
    text = [f"<!-- generated by `{command}` at commit {commit}, do not edit -->", "",
            "# Noise check with trnoise sources and the real LO", "",
            f"Made by `{command}` (`make noise-check`) at commit {commit}, on the extracted netlist and header of the "
            f"{args.corner} corner of the `signoff run signoff/bhmix.toml` in `{args.run}`. V_LO at the bases is "
            f"{1e3 * outcome['lo_peak']:.2f} mV, and the conversion gain is {result['signal_gain_db']:.2f} dB, both "
            f"from the noise bench's transient with the real LO (the frozen runs give {result['static_gain_db']:.2f} "
            "dB). How the check works is in doc/noise.md.", "",
            "## Referred sources", "",
            f"Each source is the sum of its devices' output noise at each of the {frozen.PHASES} frozen phases over "
            "the squared transfer of one current injection to the output at 10 MHz. Densities in (pA)²/Hz, least "
            "and greatest over the phases. The RF source is a trnoise voltage of 4kT·50 Ω in series with its "
            "resistor.", "",
            "| source | group | injection | least | greatest |", "|---|---|---|---|---|", *rows, "",
            "## Baseband density of the transient", "",
            f"Each run is {args.length_ns:g} ns after {SETTLE * 1e9:g} ns of settling, at a step of "
            f"{TIME_STEP * 1e12:.3f} ps and a trnoise step of {NOISE_STEP * 1e12:.3f} ps. The density is Welch's "
            f"estimate with segments of {SEGMENT} samples and a Hann window, averaged over the bins from "
            f"{BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz. The seed runs have every source on, the source runs the RF "
            "source alone, and the floor run every trnoise amplitude at zero, which shows what the solver alone "
            "puts at baseband.", "",
            "| run | density (nV²/Hz) | bins |", "|---|---|---|", *seed_rows, "",
            "## Comparison", "",
            "| figure | value |", "|---|---|",
            f"| engine, {groups}, each band shaped by the trnoise spectrum | {1e18 * engine:.4f} nV²/Hz |",
            f"| engine, the same groups unshaped | {1e18 * engine_flat:.4f} nV²/Hz |",
            f"| the same groups' share of the engine's total | {share:.1f}% |",
            f"| transient, mean of {seeds} seeds | {1e18 * mean:.4f} nV²/Hz |",
            f"| standard error of the mean from the seeds' scatter | {error_db:.2f} dB |",
            f"| transient over engine | {difference:+.2f} dB |",
            f"| engine, source alone, signal sidebands at the transient conversion (the NF's denominator) | "
            f"{1e18 * engine_source:.5f} nV²/Hz |",
            f"| engine, source alone, signal sidebands at the frozen conversion | "
            f"{1e18 * engine_source_frozen:.5f} nV²/Hz |",
            f"| transient, source alone, mean of {source_seeds} seeds | {1e18 * source_mean:.5f} nV²/Hz |",
            f"| standard error of the mean from those seeds' scatter | {source_error_db:.2f} dB |",
            f"| source alone, transient over engine | {source_difference:+.2f} dB |",
            f"| source alone, transient over the frozen-conversion figure | {frozen_difference:+.2f} dB |",
            f"| tolerance of both comparisons | {TOLERANCE_DB:g} dB |",
            f"| state | {'MISS' if 'MISS' in (state, source_state) else 'within'} |", ""]
    return "\n".join(text), "MISS" if "MISS" in (state, source_state) else "within"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m irismixsizer.noise_check")
    parser.add_argument("--run", default="build/signoff/bhmix", help="a signoff run folder")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", default="build/noise_check", help="run folders")
    parser.add_argument("--doc", default="doc/noise_check.md")
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--source-seeds", type=int, default=3)
    parser.add_argument("--length-ns", type=float, default=1000.0)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.seeds < 2 or args.source_seeds < 2 or args.workers < 1 \
                or not args.length_ns * 1e-9 >= SEGMENT * TIME_STEP:
            raise NoiseCheckError("two or more seeds of each kind, one or more workers and a length of one segment "
                                  f"or more ({SEGMENT * TIME_STEP * 1e9:.1f} ns) are needed")
        made.same_views(args.run)
        outcome = check(args.run, args.corner, args.out, args.seeds, args.source_seeds, args.length_ns * 1e-9,
                        args.workers)
        text, state = report(outcome, args, argv)
    except (NoiseCheckError, NoiseEngineError, made.RunError, spice.SpiceError, measure.MeasureError,
            frozen.FrozenError) as error:
        print(f"irismixsizer.noise_check: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(text)
    print(text)
    print(f"wrote {args.doc}")
    return 1 if state == "MISS" else 0


if __name__ == "__main__":
    sys.exit(main())
