import argparse
import math
import sys
from collections import namedtuple
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

# transient sampling, read by the bench templates
WINDOW = 100e-9
WINDOW_SAMPLES = 8192
TIME_STEP = WINDOW / WINDOW_SAMPLES

# The benches write the solver's own points, at most SOLVER_STEP apart, and the measurement puts
# them on the TIME_STEP grid with a cubic spline. ngspice's linearize interpolates linearly instead,
# which read the 2.41 GHz tone at the pins 0.35% low at a 12.2 ps step (gain 0.03 dB high) and 4.7%
# low at 48.8 ps, while the spline read the same gain within 0.001 dB at 12.2, 18.3 and 24.4 ps
# (make probe-steps, doc/probe_steps.md).
SOLVER_STEP = 2 * TIME_STEP
STEP_TOLERANCE = 1e-3

# (start, length) of one window for each lo or rf level, 12.5 ns apart so that the next level settles.
# The conversion gain needs 100 ns at 10 MHz; the flatness is read at 40 MHz, where 25 ns is
# coherent, which keeps the conversion run, and every fault that reruns it, short.
CONVERSION_WINDOWS = ((50e-9, 100e-9), (162.5e-9, 25e-9), (200e-9, 25e-9))
TWOTONE_WINDOWS = ((50e-9, 100e-9), (162.5e-9, 100e-9), (275e-9, 100e-9))

# tones
LO_FREQUENCY = 1.2e9
RF_CARRIER = 2 * LO_FREQUENCY
CONVERSION_BASEBAND = 10e6
CONVERSION_RF = RF_CARRIER + CONVERSION_BASEBAND
FLATNESS_BASEBAND = 40e6
FLATNESS_RF = RF_CARRIER + FLATNESS_BASEBAND
TWOTONE_FUNDAMENTAL = (30e6, 40e6)
TWOTONE_RF = tuple(RF_CARRIER + offset for offset in TWOTONE_FUNDAMENTAL)
TWOTONE_IM2 = TWOTONE_FUNDAMENTAL[1] - TWOTONE_FUNDAMENTAL[0]
TWOTONE_IM3 = (2 * TWOTONE_FUNDAMENTAL[0] - TWOTONE_FUNDAMENTAL[1],
               2 * TWOTONE_FUNDAMENTAL[1] - TWOTONE_FUNDAMENTAL[0])

# two-tone levels, available power of each tone from the 50 ohm source. The highest comes first:
# the bias drifts for about 100 ns after the lo starts, which read the -85 dBm IM3 of the lowest
# level 2 dB high in a window from 50 ns, and moves the -55 dBm IM3 of the highest level by far less.
TWOTONE_LEVELS_DBM = (-25.0, -30.0, -35.0)

# lo levels of the conversion windows, in dB from the nominal drive
LO_STEPS_DB = (0.0, -3.0, 3.0)

# bench nodes
OUTPUT = ("v(outp)", "v(outn)")
INPUT = ("v(rfp)", "v(rfn)")
LO_BASE = "v(xdut.loa)"

# drain-source and saturation voltage of each tail, the latter PSP's vdss of a one-finger copy in the bench
TAILS = (("a", "vds_tail_a", "vdss_tail_a"), ("b", "vds_tail_b", "vdss_tail_b"))

REFERENCE_RESISTANCE = 50.0

# limits
GRID_TOLERANCE = 1e-3
COHERENCE_TOLERANCE = 1e-6
SLOPE_LIMIT = 0.25
LEVEL_SPACING = 1.0


class MeasureError(ValueError):
    pass


Tone = namedtuple("Tone", "amplitude phase")
Intercept = namedtuple("Intercept", "intercept_dbm slope_fundamental slope_product order")


def finite(name, value, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value!r} is not finite")
    if positive and value <= 0:
        raise MeasureError(f"{name} = {value!r} must be positive")
    return value


def finite_row(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one row of values, not of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        index = int(np.flatnonzero(~np.isfinite(values))[0])
        raise MeasureError(f"{name} holds {values[index]} at position {index}")
    return values


# waveform files

@dataclass(frozen=True, eq=False)
class Waveform:
    path: str
    names: tuple
    data: np.ndarray

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        if name not in self.names[1:]:
            raise MeasureError(f"{self.path}: no column {name!r}, the file holds {', '.join(self.names)}")
        return self.data[:, self.names.index(name)]

    def differential(self, positive, negative):
        return self.column(positive) - self.column(negative)


def number_row(path, line_number, words, width):
    if len(words) != width:
        raise MeasureError(f"{path}: line {line_number} holds {len(words)} values, the header names {width}")
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{path}: line {line_number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {line_number}: {word!r} is not a finite number")
        values.append(value)
    return values


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_waveform(path, largest_step=SOLVER_STEP):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    largest_step is the widest solver step accepted; only the step probe passes another.
    """
    path = str(path)
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: the file is empty")

    header_number, names = numbered[0]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path}: line {header_number} holds numbers where the column names belong, "
                           f"so the file has no header (set wr_vecnames before wrdata)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: the header names {', '.join(repeated)} more than once "
                           f"(set wr_singlescale before wrdata)")
    if len(names) < 2:
        raise MeasureError(f"{path}: the header names only the time scale")

    rows = [number_row(path, number, words, len(names)) for number, words in numbered[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path}: the file holds {len(rows)} rows of data, two or more are needed")
    data = np.array(rows)
    try:
        data = on_grid(data, largest_step)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return Waveform(path, tuple(names), data)


def on_grid(data, largest_step=SOLVER_STEP):
    """The rows as they are when the time scale is uniform, else the solver's points on the TIME_STEP grid."""
    largest_step = finite("largest step", largest_step, positive=True)
    time = data[:, 0]
    if grid_offsets(time)[2] <= GRID_TOLERANCE:
        return data
    gaps = np.diff(time)
    widest = int(np.argmax(gaps))
    if gaps[widest] > largest_step * (1 + STEP_TOLERANCE):
        allowed = "that the benches allow" if largest_step == SOLVER_STEP else "given for this run"
        raise MeasureError(f"the solver stepped {gaps[widest] * 1e12:.4g} ps after {time[widest] * 1e9:.6g} ns, "
                           f"more than the {largest_step * 1e12:.4g} ps {allowed}")
    count = math.floor((time[-1] - time[0]) / TIME_STEP + GRID_TOLERANCE) + 1
    grid = time[0] + TIME_STEP * np.arange(count)
    return np.column_stack([grid, CubicSpline(time, data[:, 1:], axis=0)(grid)])


# windows and tones

def grid_offsets(time):
    """Mean step of an increasing time scale, its point farthest from that grid, and how many steps off it lies."""
    time = finite_row("the time scale", time)
    if time.size < 2:
        raise MeasureError("the time scale holds fewer than two points")
    falling = np.flatnonzero(np.diff(time) <= 0)
    if falling.size:
        index = int(falling[0])
        raise MeasureError(f"the time scale does not increase from {time[index]:.9g} s to {time[index + 1]:.9g} s")
    step = (time[-1] - time[0]) / (time.size - 1)
    offsets = np.abs(time - (time[0] + step * np.arange(time.size))) / step
    worst = int(np.argmax(offsets))
    return step, worst, float(offsets[worst])


def grid_step(time):
    """Step of a uniform, increasing time scale."""
    step, worst, offset = grid_offsets(time)
    time = np.asarray(time, dtype=float)
    if offset > GRID_TOLERANCE:
        raise MeasureError(f"the time scale is not uniform: the point at {time[worst]:.9g} s lies "
                           f"{offset:.3g} steps off the grid of {step:.9g} s, the limit is "
                           f"{GRID_TOLERANCE:g}")
    return step


def span(time, start, length=WINDOW):
    """First sample, sample count and step of the window [start, start + length)."""
    start = finite("start", start)
    length = finite("length", length, positive=True)
    step = grid_step(time)
    samples = length / step
    count = round(samples)
    if count < 2 or abs(samples - count) > GRID_TOLERANCE:
        raise MeasureError(f"a window of {length:.9g} s holds {samples:.6f} steps of {step:.9g} s, "
                           f"not a whole number within {GRID_TOLERANCE:g}")
    first = math.ceil((start - time[0]) / step - GRID_TOLERANCE)
    return first, count, step


def window(time, start, length=WINDOW):
    """Slice of the samples in [start, start + length), which must lie inside the time scale."""
    first, count, _ = span(time, start, length)
    if first < 0 or first + count > len(time):
        raise MeasureError(f"the window from {start * 1e9:g} ns to {(start + length) * 1e9:g} ns is not inside "
                           f"the time scale from {time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns")
    return slice(first, first + count)


def tone(time, values, frequency, start, length=WINDOW):
    """Peak amplitude and phase of a tone, by one bin of the DFT over a coherent window.

    The phase is that of A cos(2 pi f t + phase), referred to t = 0 of the time scale.
    """
    frequency = finite("frequency", frequency, positive=True)
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError(f"the values have shape {values.shape}, the time scale {time.shape}")
    part = window(time, start, length)
    count = part.stop - part.start
    step = grid_step(time)

    periods = frequency * count * step
    whole = round(periods)
    label = f"a tone at {frequency / 1e6:g} MHz in the window from {start * 1e9:g} ns"
    if whole < 1 or abs(periods / whole - 1) > COHERENCE_TOLERANCE:
        raise MeasureError(f"{label} has {periods:.9g} periods, not a whole number within a relative "
                           f"{COHERENCE_TOLERANCE:g}")
    if 2 * whole >= count:
        raise MeasureError(f"{label} is not below half the sample rate")

    samples = finite_row(f"the values in the window from {start * 1e9:g} ns", values[part])
    kernel = np.exp(-2j * np.pi * whole * np.arange(count) / count)
    spectrum = 2 * np.dot(samples, kernel) / count
    referred = spectrum * np.exp(-2j * np.pi * frequency * time[part.start])
    return Tone(float(abs(spectrum)), float(np.angle(referred)))


# levels and gains

def dbm(peak_volts, resistance=REFERENCE_RESISTANCE):
    """Power of a sine of the given peak voltage into a fictitious load, in dBm."""
    peak_volts = finite("peak voltage", peak_volts, positive=True)
    resistance = finite("resistance", resistance, positive=True)
    return 10 * math.log10(peak_volts**2 / (2 * resistance) / 1e-3)


def gain_db(output_amplitude, input_amplitude):
    output_amplitude = finite("output amplitude", output_amplitude, positive=True)
    input_amplitude = finite("input amplitude", input_amplitude, positive=True)
    return 20 * math.log10(output_amplitude / input_amplitude)


def least(values):
    values = finite_row("values", values)
    if values.size == 0:
        raise MeasureError("there are no values")
    return float(values.min())


def greatest(values):
    values = finite_row("values", values)
    if values.size == 0:
        raise MeasureError("there are no values")
    return float(values.max())


def spread(values):
    """Greatest less least value, such as the gain flatness over LO levels."""
    return greatest(values) - least(values)


# intercepts

def intercept(input_dbm, fundamental_dbm, product_dbm, order, slope_limit=SLOPE_LIMIT):
    """Input intercept of the order-n product, from fits of slope 1 and slope n."""
    if isinstance(order, bool) or not isinstance(order, int) or order < 2:
        raise MeasureError(f"order = {order!r} must be a whole number of two or more")
    inputs = finite_row("the input levels", input_dbm)
    fundamental = finite_row("the fundamental levels", fundamental_dbm)
    product = finite_row(f"the order-{order} product levels", product_dbm)
    if not inputs.size == fundamental.size == product.size:
        raise MeasureError(f"there are {inputs.size} input levels, {fundamental.size} fundamental levels "
                           f"and {product.size} product levels")
    if inputs.size < 2:
        raise MeasureError(f"an intercept needs two input levels or more, not {inputs.size}")

    ordered = np.sort(inputs)
    closest = int(np.argmin(np.diff(ordered)))
    if ordered[closest + 1] - ordered[closest] < LEVEL_SPACING:
        raise MeasureError(f"the input levels {ordered[closest]:.3f} dBm and {ordered[closest + 1]:.3f} dBm "
                           f"are closer than {LEVEL_SPACING:g} dB")
    above = np.flatnonzero(product >= fundamental)
    if above.size:
        index = int(above[0])
        raise MeasureError(f"at {inputs[index]:.3f} dBm the order-{order} product ({product[index]:.3f} dBm) "
                           f"is not below the fundamental ({fundamental[index]:.3f} dBm)")

    fits = {}
    for name, levels, nominal in (("fundamental", fundamental, 1), (f"order-{order} product", product, order)):
        offset = float(np.mean(levels - nominal * inputs))
        slope = float(np.polyfit(inputs, levels, 1)[0])
        if abs(slope - nominal) > slope_limit:
            residuals = levels - (nominal * inputs + offset)
            worst = int(np.argmax(np.abs(residuals)))
            raise MeasureError(f"the {name} has a free-fit slope of {slope:.3f}, off {nominal} by more than "
                               f"{slope_limit:g}, and the point at {inputs[worst]:.3f} dBm lies furthest "
                               f"({residuals[worst]:+.3f} dB) from the slope-{nominal} line")
        fits[nominal] = offset, slope

    gain, slope_fundamental = fits[1]
    offset, slope_product = fits[order]
    return Intercept((gain - offset) / (order - 1), slope_fundamental, slope_product, order)


# bench measurements

def located(waveform, error):
    return MeasureError(f"{waveform.path}: {error}")


def signal_gain(waveform, bases=(LO_BASE,)):
    """gain_db at 10 MHz and the mean LO peak at the bases, in mV, over the nominal LO window."""
    output = waveform.differential(*OUTPUT)
    rf = waveform.differential(*INPUT)
    time = waveform.time
    start, length = CONVERSION_WINDOWS[0]
    try:
        gain = gain_db(tone(time, output, CONVERSION_BASEBAND, start, length).amplitude,
                       tone(time, rf, CONVERSION_RF, start, length).amplitude)
        lo = [tone(time, waveform.column(base), LO_FREQUENCY, start, length).amplitude for base in bases]
    except MeasureError as error:
        raise located(waveform, error) from None
    return {"gain_db": gain, "lo_peak_mv": 1e3 * float(np.mean(lo))}


def output_offset(waveform):
    """Mean of OUTP − OUTN over the nominal window in mV, signed.

    The window holds whole periods of the baseband tone and of the LO, so only the dc is left.
    """
    output = waveform.differential(*OUTPUT)
    start, length = CONVERSION_WINDOWS[0]
    try:
        part = window(waveform.time, start, length)
    except MeasureError as error:
        raise located(waveform, error) from None
    return 1e3 * float(np.mean(finite_row("the output", output[part])))


def tail_margin(waveform):
    """Least VDS − VDSsat of each tail and of both over the nominal window, and the time of the least in ns.

    VDSsat is PSP's vdss, which a transient leaves at zero where the simulator does not evaluate the
    model's operating-point outputs, so a saturation voltage that is not positive, or that does not
    move over the window, stops the measurement instead of passing the tails on their VDS alone.
    """
    start, length = CONVERSION_WINDOWS[0]
    try:
        part = window(waveform.time, start, length)
    except MeasureError as error:
        raise located(waveform, error) from None
    time = waveform.time[part]
    figures = {}
    least_margin = None
    for side, vds_name, vdss_name in TAILS:
        vds = waveform.column(vds_name)[part]
        vdss = waveform.column(vdss_name)[part]
        flat = np.flatnonzero(vdss <= 0)
        if flat.size:
            raise located(waveform, f"{vdss_name} is {vdss[flat[0]]:.6g} V at {time[flat[0]] * 1e9:.6g} ns, "
                                    f"so the simulator gave no saturation voltage")
        if np.all(vdss == vdss[0]):
            raise located(waveform, f"{vdss_name} holds {vdss[0]:.6g} V at every point of the window from "
                                    f"{start * 1e9:g} ns, so the simulator did not update it in the transient")
        margin = vds - vdss
        index = int(np.argmin(margin))
        figures[f"tail_{side}_margin_v"] = float(margin[index])
        if least_margin is None or margin[index] < least_margin[0]:
            least_margin = float(margin[index]), float(time[index])
    figures["tail_margin_v"] = least_margin[0]
    figures["tail_margin_at_ns"] = 1e9 * least_margin[1]
    return figures


def conversion(waveform):
    """gain_db and the LO peak at the base in the nominal LO window, flatness_db at 40 MHz over all LO levels,
    the output offset and the tails' saturation margin in the nominal window."""
    tails = tail_margin(waveform)
    figures = signal_gain(waveform)
    offset = output_offset(waveform)
    output = waveform.differential(*OUTPUT)
    rf = waveform.differential(*INPUT)
    time = waveform.time
    try:
        levels = [gain_db(tone(time, output, FLATNESS_BASEBAND, start, length).amplitude,
                          tone(time, rf, FLATNESS_RF, start, length).amplitude)
                  for start, length in CONVERSION_WINDOWS]
    except MeasureError as error:
        raise located(waveform, error) from None
    return {"gain_db": figures["gain_db"], "flatness_db": spread(levels), "lo_peak_mv": figures["lo_peak_mv"],
            "output_offset_mv": abs(offset), "outp_minus_outn_mv": offset, **tails}


def twotone_levels(waveform):
    """Input, fundamental, IM2 and IM3 levels in dBm in each window.

    The input is the mean of the two RF tones and the fundamental the mean of the two
    output tones, both in dBm. IM3 is the larger of the two products in each window.
    """
    output = waveform.differential(*OUTPUT)
    rf = waveform.differential(*INPUT)
    time = waveform.time
    levels = []
    try:
        for start, length in TWOTONE_WINDOWS:
            inputs = [dbm(tone(time, rf, frequency, start, length).amplitude) for frequency in TWOTONE_RF]
            fundamentals = [dbm(tone(time, output, frequency, start, length).amplitude)
                            for frequency in TWOTONE_FUNDAMENTAL]
            products = [dbm(tone(time, output, frequency, start, length).amplitude) for frequency in TWOTONE_IM3]
            levels.append({"input_dbm": float(np.mean(inputs)),
                           "fundamental_dbm": float(np.mean(fundamentals)),
                           "im2_dbm": dbm(tone(time, output, TWOTONE_IM2, start, length).amplitude),
                           "im3_dbm": max(products)})
    except MeasureError as error:
        raise located(waveform, error) from None
    return levels


def twotone(waveform):
    """IIP3 from the slope-3 fit, a direct IIP3 at the lowest level, and IIP2 where its fit holds.

    A balanced block without mismatch puts IM2 near the simulator's floor, where its slope is not 2.
    IIP2 is then left out with the reason under iip2_note, and IIP3 still stands.
    """
    levels = twotone_levels(waveform)
    inputs = [level["input_dbm"] for level in levels]
    fundamental = [level["fundamental_dbm"] for level in levels]
    try:
        third = intercept(inputs, fundamental, [level["im3_dbm"] for level in levels], 3)
    except MeasureError as error:
        raise located(waveform, error) from None
    lowest = min(levels, key=lambda level: level["input_dbm"])
    figures = {"iip3_dbm": third.intercept_dbm,
               "iip3_direct_dbm": lowest["input_dbm"] + (lowest["fundamental_dbm"] - lowest["im3_dbm"]) / 2,
               "slope_fund": third.slope_fundamental,
               "slope_im3": third.slope_product}
    try:
        second = intercept(inputs, fundamental, [level["im2_dbm"] for level in levels], 2)
    except MeasureError as error:
        figures["iip2_note"] = str(located(waveform, error))
    else:
        figures.update(iip2_dbm=second.intercept_dbm, slope_im2=second.slope_product)
    return figures


MEASUREMENTS = {"conversion": conversion, "twotone": twotone}


def printed(name, value):
    # volts to the microvolt, so that a margin just below zero cannot print as -0.0000
    decimals = 6 if name.endswith("_v") else 4
    return f"{name} = {value:.{decimals}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irismixsizer.measure",
                                     description="measure a bench's wrdata waveform file")
    parser.add_argument("bench", choices=sorted(MEASUREMENTS))
    parser.add_argument("file")
    parser.add_argument("--largest-step-ps", type=float, default=None,
                        help=f"widest solver step accepted, for the step probe only (default {SOLVER_STEP * 1e12:g})")
    args = parser.parse_args(argv)
    largest_step = SOLVER_STEP if args.largest_step_ps is None else args.largest_step_ps * 1e-12

    try:
        figures = MEASUREMENTS[args.bench](read_waveform(args.file, largest_step))
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name.endswith("_note"):
            print(f"measure {args.bench}: {name.removesuffix('_note')}_dbm not measured: {value}", file=sys.stderr)
        else:
            print(printed(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
