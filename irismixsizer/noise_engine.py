import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import frozen, measure, noise, sizes, spice, theory
from .frozen import PHASES
from .spice import SpiceError, kit_root

BASEBAND = measure.CONVERSION_BASEBAND
LO_FREQUENCY = measure.LO_FREQUENCY
SIZES = Path("design/bhmix.sizes.toml")
WORKERS = 2

# below this the LO has not reached the bases, and no conversion can be measured
LO_FLOOR = 1e-3
SIGNAL_BASES = ("v(xdut.loa)", "v(xdut.lob)")

GROUPS = ("pairs", "bleeders", "tails", "loads", "rt", "bias", "rf_bias", "source", "lo_port", "bench_load",
          "wiring")

# current injections for the path transfers: source, element, port voltage
GATEWAYS = {
    "source": ("vrf", None, "v(rfp)-v(rfn)"),
    "rf": ("irf", "irf xdut.vb rfp dc 0 ac 0", "v(rfp)-v(rfn)"),
    "lo": ("ilo", "ilo xdut.vb xdut.loa dc 0 ac 0", "v(xdut.loa)"),
    "output": ("iout", "iout 0 outp dc 0 ac 0", "v(outp)-v(outn)"),
}

# groups whose path is not the same at 10 MHz and at the folded bands
WEIGHTED = {"source": "source", "rf_bias": "rf", "rt": "lo", "loads": "output", "bleeders": "output"}

BENCH_GROUPS = {"rrf": "source", "rlo": "lo_port", "rterm": "lo_port", "rod": "bench_load"}


class NoiseEngineError(ValueError):
    pass


# folding

def coefficients(samples):
    """Fourier coefficients c_0 to c_(K-1) of an envelope even in theta, from its K samples at the phases."""
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or samples.size < 4 or not np.all(np.isfinite(samples)):
        raise NoiseEngineError(f"an envelope needs four or more finite samples, not {samples!r}")
    theta = frozen.phases(samples.size)
    harmonics = np.arange(samples.size)
    return np.cos(np.outer(harmonics, theta)) @ samples / samples.size


def fold(envelope, upper=None, lower=None):
    """Output density from each band of the LO harmonics 0 to K-1, as (upper, lower) sidebands.

    envelope is the signed baseband envelope at the K phases. upper[n] and lower[n] weight it
    at each phase for the bands n f_LO + f_b and n f_LO - f_b, relative to f_b. Band 0 is f_b
    itself and has no lower sideband. Without weights the sum of all bands is the mean square
    of the envelope (Parseval).
    """
    envelope = np.asarray(envelope, dtype=complex)
    count = envelope.size
    ones = np.ones((count, count))
    upper = ones if upper is None else np.asarray(upper, dtype=complex)
    lower = ones if lower is None else np.asarray(lower, dtype=complex)
    for name, weights in (("upper", upper), ("lower", lower)):
        if weights.shape != (count, count) or not np.all(np.isfinite(weights)):
            raise NoiseEngineError(f"the {name} weights must be finite and of shape {(count, count)}")
    bands = np.zeros((count, 2))
    for harmonic in range(count):
        bands[harmonic, 0] = abs(coefficients(envelope * upper[harmonic])[harmonic]) ** 2
        if harmonic:
            bands[harmonic, 1] = abs(coefficients(envelope * lower[harmonic])[harmonic]) ** 2
    return bands


def signed_envelope(density, transfer):
    """Square root of a squared envelope with the phase of its path's transfer at baseband."""
    density = np.asarray(density, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if density.shape != transfer.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseEngineError("a squared envelope must be finite, not negative, and one value for each phase")
    size = np.abs(transfer)
    phase = np.divide(transfer, size, out=np.ones_like(transfer), where=size > 0)
    return np.sqrt(density) * phase


def band_weights(upper, lower, baseband):
    """Weights of each band from a path's transfer over the upper and lower bands and at f_b."""
    upper = np.asarray(upper, dtype=complex)
    lower = np.asarray(lower, dtype=complex)
    baseband = np.asarray(baseband, dtype=complex)
    if np.any(baseband == 0) or not np.all(np.isfinite(baseband)):
        raise NoiseEngineError("a path's transfer at baseband is zero or not finite")
    return upper / baseband, np.conj(lower) / baseband


def refer(bands, ratio):
    """The bands with the source's signal sidebands scaled by ratio squared.

    ratio is the transient conversion gain over the frozen one. The frozen runs see the pairs at
    f_b, so they miss the pairs' response at 2 f_LO ± f_b, which the source's signal sidebands
    pass through exactly as the RF tone does. The source's other bands keep their frozen value.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise NoiseEngineError(f"the ratio of the transient to the frozen conversion gain is {ratio!r}")
    if "source" not in bands:
        raise NoiseEngineError("the folded noise holds no source group")
    source = np.array(bands["source"], dtype=float)
    if source.ndim != 2 or source.shape[0] < 3 or source.shape[1] != 2:
        raise NoiseEngineError(f"the source bands have shape {source.shape}, not one (upper, lower) pair for "
                               "each of three or more harmonics")
    source[2] *= ratio**2
    return {**bands, "source": source}


def figures(bands):
    """NF in both definitions and the share of each group from the folded bands of each group."""
    if "source" not in bands:
        raise NoiseEngineError("the folded noise holds no source group")
    total = sum(float(np.sum(value)) for value in bands.values())
    signal = float(np.sum(bands["source"][2]))
    if not signal > 0 or not math.isfinite(total):
        raise NoiseEngineError(f"the source puts {signal!r} V^2/Hz in its signal sidebands")
    result = {"nf_dsb_db": 10 * math.log10(total / signal), "nf_ssb_db": 10 * math.log10(2 * total / signal),
              "output_nv": 1e9 * math.sqrt(total)}
    for name, value in bands.items():
        result[f"share_{name}_pct"] = 100 * float(np.sum(value)) / total
    return result


# netlists and grouping

def cell_lines(path, cell="bhmix"):
    """Instances of the cell's subcircuit as name -> (model, nets), lower case, net pieces merged."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    inside, found = False, {}
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and not head.startswith("."):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if head.startswith("x"):
                if len(plain) < 2:
                    raise NoiseEngineError(f"{path}: cannot read the instance {line.strip()!r}")
                found[head] = (plain[-1], [net.split("__")[0] for net in plain[:-1]])
            else:
                found[head] = (head[0], [net.split("__")[0] for net in plain[:2]])
    if not found:
        raise NoiseEngineError(f"{path}: no subcircuit {cell} with instances")
    return found


def classify(model, nets):
    if model.startswith("npn13g2"):
        return "pairs" if len(nets) > 1 and nets[1] in {"loa", "lob", "rfp", "rfn"} else "bias"
    if model.startswith("sg13"):
        ends = set(nets[:1] + nets[2:3])
        if "pmos" in model and ends & {"outp", "outn"}:
            return "bleeders"
        return "tails" if ends & {"ea", "eb"} else "bias"
    if model == "r" or model.startswith(("rppd", "rsil", "rhigh")):
        ends = set(nets[:2])
        if ends in ({"loa", "vb"}, {"lob", "vb"}):
            return "rt"
        if ends in ({"rfp", "vb"}, {"rfn", "vb"}):
            return "rf_bias"
        if ends in ({"outp", "vdd"}, {"outn", "vdd"}):
            return "loads"
        if ends & {"sbp", "sbn"}:
            return "bleeders"
        if ends & {"da", "db"}:
            return "tails"
        return "wiring" if model == "r" else "bias"
    return "bias"


def device_totals(densities):
    """The per-device entries of a noise plot, without their parts (name_ic, name_rb and so on)."""
    names = set(densities)
    totals = {}
    for name in names:
        pieces = name.split("_")
        if any("_".join(pieces[:cut]) in names for cut in range(1, len(pieces))):
            continue
        totals[name] = densities[name]
    return totals


def device_entries(densities):
    """A noise plot's per-device onoise_* entries, without the onoise_ prefix and without their parts."""
    entries = {name[len("onoise_"):]: value for name, value in densities.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not entries:
        raise NoiseEngineError("the noise plot holds no device entries")
    return device_totals(entries)


def group_densities(densities, instances):
    """Squared output noise of each group, V^2/Hz, from a noise plot's onoise_* entries in V/sqrt(Hz)."""
    groups = dict.fromkeys(GROUPS, 0.0)
    total = 0.0
    for name, value in device_entries(densities).items():
        parts = name.split(".")
        if len(parts) == 1:
            if name not in BENCH_GROUPS:
                raise NoiseEngineError(f"the noise plot holds the unknown bench element {name!r}")
            group = BENCH_GROUPS[name]
        elif len(parts) >= 3 and parts[1] == "xdut":
            if parts[2] not in instances:
                raise NoiseEngineError(f"the noise plot names {parts[2]!r}, which the cell netlist does not hold")
            group = classify(*instances[parts[2]])
        else:
            raise NoiseEngineError(f"cannot place the noise entry {name!r}")
        groups[group] += value**2
        total += value**2
    spectrum = densities.get("onoise_spectrum")
    if spectrum is None or not math.isclose(total, spectrum**2, rel_tol=1e-6):
        raise NoiseEngineError(f"the device entries add up to {total!r} V^2/Hz, the noise plot to "
                               f"{None if spectrum is None else spectrum**2!r}")
    return groups


# ngspice runs

def deck_head(title, header, netlist):
    return [f"* {title}", f".include {Path(header).resolve()}", ".option sparse",
            f".include {Path(netlist).resolve()}", ""]


def lo_bench(source_peak):
    """The frozen bench with the LO source running at its peak and the LO bases free."""
    return frozen.running_bench(source_peak)


def signal_deck(header, netlist, source_peak, rf_amplitude):
    """The bench's LO and one RF tone at 2 f_LO + f_b, over the conversion bench's settling and gain window."""
    start, length = measure.CONVERSION_WINDOWS[0]
    probes = " ".join([*measure.OUTPUT, *measure.INPUT, *SIGNAL_BASES])
    return "\n".join([*deck_head("bhmix conversion of the signal sidebands, generated by irismixsizer.noise_engine",
                                 header, netlist),
                      *frozen.running_bench(source_peak, rf_amplitude, measure.CONVERSION_RF), "",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {measure.SOLVER_STEP:.10g} {start + length:.10g}",
                      f"wrdata signal.txt {probes}", ".endc", ".end", ""])


def signal_level(folder, header, netlist, source_peak, rf_amplitude):
    """Conversion gain in dB and the mean LO peak at LOA and LOB in V, from the transient with the real LO."""
    spice.run(folder, "signal.sp", signal_deck(header, netlist, source_peak, rf_amplitude))
    found = measure.signal_gain(measure.read_waveform(Path(folder) / "signal.txt"), SIGNAL_BASES)
    return found["gain_db"], found["lo_peak_mv"] / 1e3


# The kit's PSP model names two flicker entries of each MOS alike in a noise plot. spicelib reads
# such a plot from an ascii raw file, where the last entry of a name stands, but not from a binary one.
# Newton's direct iterations did not reach the operating point of a frozen phase of the block at typ,
# so each of the phase's nine analyses spent 100 of them before dynamic gmin stepping found it.
# noopiter starts with gmin stepping, which gave the same densities and transfers within 3e-7 in 40%
# of the time.
def phase_deck(header, netlist, lo_peak, theta, harmonics):
    top = harmonics * LO_FREQUENCY
    lines = [*deck_head("bhmix frozen lo noise point, generated by irismixsizer.noise_engine", header, netlist),
             ".option noopiter",
             *frozen.bench(), *[element for _, element, _ in GATEWAYS.values() if element], "",
             ".control", "set filetype=ascii", *frozen.levels(lo_peak, theta),
             f"noise v(outp,outn) vrf lin 1 {BASEBAND:g} {BASEBAND:g} 1", "setplot noise1", "write noise.raw all"]
    for name, (source, _, port) in GATEWAYS.items():
        lines += [f"alter {other} acmag = {int(other == source)}" for other, _, _ in GATEWAYS.values()]
        lines += [f"ac lin {harmonics + 1} {BASEBAND:g} {top + BASEBAND:g}",
                  f"let port = {port}", "let out = v(outp)-v(outn)", f"write {name}_upper.raw port out",
                  f"ac lin {harmonics} {LO_FREQUENCY - BASEBAND:g} {top - BASEBAND:g}",
                  f"let port = {port}", f"write {name}_lower.raw port"]
    return "\n".join([*lines, ".endc", ".end", ""])


def run_phase(folder, header, netlist, lo_peak, index, theta, harmonics):
    spice.run(folder, "phase.sp", phase_deck(header, netlist, lo_peak, theta, harmonics))
    noise = {name: float(abs(values[0])) for name, values in spice.read_raw(Path(folder) / "noise.raw").items()}
    paths = {}
    for name in GATEWAYS:
        upper, lower = (spice.vectors(Path(folder) / f"{name}_{band}.raw", size, names)
                        for band, size, names in (("upper", harmonics + 1, ("port", "out")),
                                                  ("lower", harmonics, ("port",))))
        paths[name] = {"upper": upper["port"], "lower": np.concatenate([[np.nan], lower["port"]]),
                       "output": upper["out"][0]}
    return index, noise, paths


def spread(items, work, workers=WORKERS):
    """work(worker, item) for every item, the items dealt in turn to the workers; results in item order."""
    items = list(items)

    def worker(number):
        return [(index, work(number, items[index])) for index in range(number, len(items), workers)]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = [item for part in pool.map(worker, range(workers)) for item in part]
    return [result for _, result in sorted(results, key=lambda item: item[0])]


def sweep(folder, header, netlist, lo_peak, count=PHASES, workers=WORKERS):
    """The frozen LO points spread over the workers, each worker in its own run folder."""
    harmonics = count - 1
    folder = Path(folder)

    def work(number, job):
        index, theta = job
        return run_phase(folder / f"worker{number}", header, netlist, lo_peak, index, theta, harmonics)[1:]

    return spread(enumerate(frozen.phases(count)), work, workers)


def engine(points, instances):
    """Folded bands of each group, the gain envelope and the list of weighted groups."""
    groups = [group_densities(noise, instances) for noise, _ in points]
    transfer = {name: {part: np.array([paths[name][part] for _, paths in points]) for part in
                       ("upper", "lower", "output")} for name in GATEWAYS}
    bands = {}
    for group in GROUPS:
        density = np.array([value[group] for value in groups])
        gateway = WEIGHTED.get(group)
        if gateway is None:
            bands[group] = fold(np.sqrt(density))
            continue
        path = transfer[gateway]
        upper, lower = band_weights(path["upper"].T, path["lower"].T, path["upper"][:, 0])
        lower[0] = 1
        bands[group] = fold(signed_envelope(density, path["output"]), upper, lower)
    source = transfer["source"]
    gain = source["output"] / source["upper"][:, 0]
    return bands, gain


# the paper's model at the same point

def kit_base_resistance(units, corner="hbt_typ", kit=None):
    """rbx + rbi of one npn13G2 (Nx = 1) from the kit's VBIC card, over units in parallel."""
    kit = Path(kit or kit_root() / "ihp-sg13g2/libs.tech/ngspice/models")
    try:
        model = (kit / "sg13g2_hbt_mod.lib").read_text(errors="replace")
        corners = (kit / "cornerHBT.lib").read_text(errors="replace")
    except OSError as error:
        raise NoiseEngineError(f"cannot read the kit's HBT models: {error}") from None
    section = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl", corners, re.M | re.S | re.I)
    scale = section and re.search(r"vbic_rbx\s*=\s*([0-9.eE+-]+)", section[1])
    if not scale:
        raise NoiseEngineError(f"cornerHBT.lib holds no vbic_rbx in {corner}")
    total = 0.0
    for name in ("rbx", "rbi"):
        found = re.search(rf"^\+\s*{name}\s*=\s*'([0-9.eE+-]+)\*\(4/Nx\)\*\*([0-9.]+)\*vbic_rbx'", model, re.M)
        if not found:
            raise NoiseEngineError(f"sg13g2_hbt_mod.lib holds no {name} of the expected form")
        total += float(found[1]) * 4 ** float(found[2]) * float(scale[1])
    return total / units


# command line

class UsageError(NoiseEngineError):
    pass


class Parser(argparse.ArgumentParser):
    """An argument parser that reports a bad argument in one line, without the usage text."""

    def error(self, message):
        raise UsageError(f"{self.prog.split()[-1]}: {message}")


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be a positive finite number")
    return value


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} must be 1 or more")
    return value


def paper(argv):
    parser = Parser(prog="irismixsizer.noise_engine paper")
    parser.add_argument("--lo-peak-mv", type=positive_number, required=True)
    parser.add_argument("--current-ma", type=positive_number, default=1.5)
    parser.add_argument("--units", type=positive_count, default=32)
    args = parser.parse_args(argv)
    resistance = kit_base_resistance(args.units)
    try:
        result = noise.paper_noise_figure(args.lo_peak_mv / 1e3, args.current_ma / 1e3, resistance)
    except OverflowError:
        raise NoiseEngineError(f"the paper's model overflows at --lo-peak-mv {args.lo_peak_mv:g} and "
                               f"--current-ma {args.current_ma:g}") from None
    print(f"base_resistance_ohm = {resistance:.4f}")
    print(f"alpha = {args.lo_peak_mv / 1e3 / (2 * theory.thermal_voltage(noise.ROOM)):.4f}")
    for name in ("nf_one_sideband", "nf_dsb", "nf_dsb_signal_bands"):
        print(f"{name}_db = {result[name]:.4f}")
    for name in ("shot", "base_resistance"):
        print(f"share_{name}_pct = {100 * result[name] / result['total']:.4f}")
    return 0


# command bench

def bench_levels(path=SIZES):
    """The LO source's open-circuit peak and the RF tone's amplitude of the benches, in V, from the sizes file."""
    try:
        values = sizes.load(path)["bench"]
    except sizes.SizesError as error:
        raise NoiseEngineError(f"{path}: no [bench] lo_amplitude_v and rf_amplitude_v ({error})") from None
    return float(values["lo_amplitude_v"]), float(values["rf_amplitude_v"])


def analyse(folder, header, netlist, lo_source, rf_amplitude, count=PHASES, lo_peak=None):
    """NF and the folded bands, referred to the conversion of a transient with the real LO.

    The LO peak at the bases comes from the same transient unless lo_peak is given.
    """
    instances = cell_lines(netlist)
    signal_db, measured_peak = signal_level(Path(folder) / "signal", header, netlist, lo_source, rf_amplitude)
    if lo_peak is None:
        if not measured_peak >= LO_FLOOR:
            raise NoiseEngineError(f"the LO reaches the bases with {1e3 * measured_peak:.3g} mV, under "
                                   f"{1e3 * LO_FLOOR:g} mV")
        lo_peak = measured_peak
    bands, gain = engine(sweep(folder, header, netlist, lo_peak, count), instances)
    static = abs(coefficients(gain)[2])
    bands = refer(bands, 10 ** (signal_db / 20) / static)
    result = figures(bands)
    result["lo_peak_mv"] = 1e3 * lo_peak
    result["static_gain_db"] = 20 * math.log10(static)
    result["signal_gain_db"] = signal_db
    return result, bands


def environment_paths():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise NoiseEngineError(f"{', '.join(missing)} not set")
    header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                                    "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseEngineError(f"{path} does not exist")
    return header, netlist, folder


def bench(argv):
    parser = Parser(prog="irismixsizer.noise_engine bench")
    parser.add_argument("--phases", type=positive_count, default=PHASES)
    args = parser.parse_args(argv)
    header, netlist, folder = environment_paths()
    result, _ = analyse(folder, header, netlist, *bench_levels(), args.phases)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"bench": bench, "paper": paper}
    if not argv or argv[0] not in commands:
        print(f"usage: python -m irismixsizer.noise_engine {{{','.join(commands)}}} ...", file=sys.stderr)
        return 2
    try:
        return commands[argv[0]](argv[1:])
    except UsageError as error:
        print(f"irismixsizer.noise_engine: {error}", file=sys.stderr)
        return 2
    except (NoiseEngineError, noise.NoiseError, SpiceError, measure.MeasureError, frozen.FrozenError) as error:
        print(f"irismixsizer.noise_engine: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
