import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from irismixsizer import measure
from irismixsizer.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "measure"
ROOT = Path(__file__).parent.parent

STEP = measure.TIME_STEP
NOMINAL, LOW, HIGH = (start for start, _ in measure.TWOTONE_WINDOWS)
CONVERSION_END = sum(measure.CONVERSION_WINDOWS[-1])
BENCH_END = sum(measure.TWOTONE_WINDOWS[-1])

# a coherent single-bin DFT is exact to rounding
EXACT = 1e-9

# products near -100 dBm carry the rounding of the file's nine digits
PRINTED_DB = 1e-3

# the cubic term compresses the fundamental by 3 (A/A_iip3)^2, which is under 0.03 dB
# at the levels below, 30 dB and more under the intercept
INTERCEPT_TOLERANCE = 0.1


def grid(end=BENCH_END, step=STEP):
    return np.arange(math.floor(end / step + 1e-6) + 1) * step


def cosine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    # wrdata prints nine significant digits in columns of 16 characters
    with open(path, "w") as file:
        file.write("".join(f" {name:<15}" for name in names) + "\n")
        for values in data:
            file.write("".join(f" {value: .8e} " for value in values) + "\n")
    return path


def balanced(difference, common):
    return {"p": common + difference / 2, "n": common - difference / 2}


def bench_columns(time, output, rf):
    outputs = balanced(output, 0.6)
    inputs = balanced(rf, 0.8)
    return {"time": time, "v(outp)": outputs["p"], "v(outn)": outputs["n"],
            "v(rfp)": inputs["p"], "v(rfn)": inputs["n"]}


def segment_values(time, values, windows=measure.CONVERSION_WINDOWS):
    """values[0], values[1] and values[2] in the three windows, stepping in the gaps between them."""
    steps = [(sum(windows[0]) + windows[1][0]) / 2, (sum(windows[1]) + windows[2][0]) / 2]
    index = np.searchsorted(steps, time, side="right")
    return np.asarray(values, dtype=float)[index]


# least saturation margin of each tail, reached once, at a point of the grid inside the nominal window
TAIL_MARGINS = {"a": (0.025, 6000), "b": (0.035, 10000)}


def tail_columns(time, margins=TAIL_MARGINS):
    """VDS and VDSsat of both tails, with each tail's margin least at its point of margins."""
    columns = {}
    for side, (least, index) in margins.items():
        vdss = 0.14 + cosine(time, 0.002, measure.LO_FREQUENCY, 0.3)
        offset = time - index * STEP
        margin = least + 0.02 * (1 - np.cos(2 * np.pi * measure.LO_FREQUENCY * offset)) + 2e6 * np.abs(offset)
        columns |= {f"vds_tail_{side}": vdss + margin, f"vdss_tail_{side}": vdss}
    return columns


def conversion_file(path, gains_db, end=CONVERSION_END, rf_amplitude=0.01, gain_10_db=None,
                    tail_margins=TAIL_MARGINS):
    """The 40 MHz gain steps through gains_db over the three LO windows; the 10 MHz gain holds gains_db[0]."""
    time = grid(end)
    # the 2.41 GHz tone stops after the nominal window, so the short windows stay coherent
    first = segment_values(time, (1.0, 0.0, 0.0))
    rf = (first * cosine(time, rf_amplitude, measure.CONVERSION_RF, 0.4)
          + cosine(time, rf_amplitude, measure.FLATNESS_RF, -0.2))
    gain = 10 ** (segment_values(time, gains_db) / 20)
    gain_10 = 10 ** ((gains_db[0] if gain_10_db is None else gain_10_db) / 20)
    output = (first * cosine(time, rf_amplitude * gain_10, measure.CONVERSION_BASEBAND, -1.1)
              + cosine(time, rf_amplitude * gain, measure.FLATNESS_BASEBAND, 0.9)
              + 0.003 + cosine(time, 0.02, measure.LO_FREQUENCY) + cosine(time, 0.01, measure.RF_CARRIER)
              + first * cosine(time, 0.004, measure.CONVERSION_RF))
    columns = bench_columns(time, output, rf) | tail_columns(time, tail_margins)
    columns[measure.LO_BASE] = 1.0 + cosine(time, LO_PEAK, measure.LO_FREQUENCY, 0.7) + cosine(time, 0.01, measure.RF_CARRIER)
    return write(path, columns)


LO_PEAK = 0.112


A1 = 4.0
IIP3_AMPLITUDE = 0.5
IIP2_AMPLITUDE = 50.0
A3 = -4 / 3 * A1 / IIP3_AMPLITUDE**2
A2 = A1 / IIP2_AMPLITUDE
TWOTONE_LEVELS_DB = (-38.0, -34.0, -30.0)


def twotone_file(path, extra_im3=None, end=BENCH_END, a2=(A2, A2, A2), a3=(A3, A3, A3)):
    """Two equal tones through y = A1 x + a2 x^2 + A3 x^3, with the levels in dB below IIP3."""
    time = grid(end)
    amplitude = IIP3_AMPLITUDE * 10 ** (segment_values(time, TWOTONE_LEVELS_DB, measure.TWOTONE_WINDOWS) / 20)
    low, high = measure.TWOTONE_FUNDAMENTAL
    baseband = cosine(time, amplitude, low) + cosine(time, amplitude, high)
    output = (A1 * baseband + segment_values(time, a2, measure.TWOTONE_WINDOWS) * baseband**2
              + segment_values(time, a3, measure.TWOTONE_WINDOWS) * baseband**3)
    if extra_im3 is not None:
        output = output + cosine(time, 0.75 * A3 * amplitude**3, extra_im3)
    rf = sum(cosine(time, amplitude, frequency, 0.3) for frequency in measure.TWOTONE_RF)
    return write(path, bench_columns(time, output, rf))


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("waveforms")
    return {"conversion": conversion_file(folder / "conversion.txt", (11.0, 11.0, 11.0)),
            "twotone": twotone_file(folder / "twotone.txt")}


def run(capsys, *argv):
    status = measure.main([*argv])
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


# constants

def test_sampling_constants():
    assert measure.WINDOW == 100e-9
    assert measure.WINDOW_SAMPLES == 8192
    assert measure.TIME_STEP * 8192 == measure.WINDOW
    assert measure.SOLVER_STEP == 2 * measure.TIME_STEP


def test_frequency_plan():
    assert measure.CONVERSION_WINDOWS == ((50e-9, 100e-9), (162.5e-9, 25e-9), (200e-9, 25e-9))
    assert measure.TWOTONE_WINDOWS == ((50e-9, 100e-9), (162.5e-9, 100e-9), (275e-9, 100e-9))
    assert measure.FLATNESS_RF == 2.44e9 and measure.FLATNESS_BASEBAND == 40e6
    assert measure.TWOTONE_LEVELS_DBM == (-25.0, -30.0, -35.0)
    assert measure.CONVERSION_RF == 2.41e9
    assert measure.CONVERSION_BASEBAND == 10e6
    assert measure.TWOTONE_RF == (2.43e9, 2.44e9)
    assert measure.TWOTONE_FUNDAMENTAL == (30e6, 40e6)
    assert measure.TWOTONE_IM2 == 10e6
    assert measure.TWOTONE_IM3 == (20e6, 50e6)


def test_window_holds_whole_periods_of_every_tone():
    tones = (measure.LO_FREQUENCY, measure.RF_CARRIER, measure.CONVERSION_RF, measure.CONVERSION_BASEBAND,
             *measure.TWOTONE_RF, *measure.TWOTONE_FUNDAMENTAL, measure.TWOTONE_IM2, *measure.TWOTONE_IM3)
    for frequency in tones:
        periods = frequency * measure.WINDOW
        assert abs(periods - round(periods)) < 1e-9
        assert 2 * round(periods) < measure.WINDOW_SAMPLES


# tone extraction

@pytest.mark.parametrize("frequency", [10e6, 50e6, 1.2e9, 2.41e9, 2.44e9])
@pytest.mark.parametrize("start", [start for start, _ in measure.TWOTONE_WINDOWS])
def test_tone_amplitude_is_exact(frequency, start):
    time = grid()
    found = measure.tone(time, cosine(time, 0.0123, frequency, 0.5), frequency, start)
    assert abs(found.amplitude / 0.0123 - 1) < EXACT


@pytest.mark.parametrize("start", [start for start, _ in measure.TWOTONE_WINDOWS])
def test_tone_phase_is_referred_to_time_zero(start):
    time = grid()
    assert abs(measure.tone(time, cosine(time, 1.0, 10e6, 0.7), 10e6, start).phase - 0.7) < EXACT
    sine = np.sin(2 * np.pi * 2.41e9 * time)
    assert abs(measure.tone(time, sine, 2.41e9, start).phase + math.pi / 2) < EXACT


def test_tone_one_bin_away_reads_zero():
    time = grid()
    values = cosine(time, 1.0, 20e6)
    for frequency in (10e6, 30e6):
        assert measure.tone(time, values, frequency, NOMINAL).amplitude < 1e-12
    carrier = cosine(time, 1.0, 2.42e9)
    assert measure.tone(time, carrier, 2.41e9, NOMINAL).amplitude < 1e-12
    assert abs(measure.tone(time, carrier, 2.42e9, NOMINAL).amplitude - 1) < EXACT


def test_dc_offset_does_not_leak():
    time = grid()
    values = 0.9 + cosine(time, 1e-3, 10e6, 0.2)
    assert abs(measure.tone(time, values, 10e6, LOW).amplitude / 1e-3 - 1) < EXACT
    assert measure.tone(time, np.full(time.size, 0.9), 10e6, LOW).amplitude < 1e-12


def test_tones_in_one_waveform_are_read_apart():
    time = grid()
    values = cosine(time, 0.3, 30e6, 1.0) + cosine(time, 0.02, 40e6, -2.0) + cosine(time, 1e-4, 50e6)
    for frequency, amplitude, phase in ((30e6, 0.3, 1.0), (40e6, 0.02, -2.0), (50e6, 1e-4, 0.0)):
        found = measure.tone(time, values, frequency, HIGH)
        assert abs(found.amplitude / amplitude - 1) < 1e-7
        assert abs(found.phase - phase) < 1e-6


def test_coherence_limit():
    time = grid()
    values = cosine(time, 1.0, 10e6)
    inside = measure.tone(time, values, 10e6 * (1 + 0.9 * measure.COHERENCE_TOLERANCE), NOMINAL)
    assert abs(inside.amplitude - 1) < 1e-9
    for factor in (1 + 1.1 * measure.COHERENCE_TOLERANCE, 1 - 1.1 * measure.COHERENCE_TOLERANCE, 1.5):
        with pytest.raises(MeasureError, match="not a whole number"):
            measure.tone(time, values, 10e6 * factor, NOMINAL)


def test_window_must_hold_whole_samples():
    time = grid()
    values = cosine(time, 1.0, 10e6)
    inside = measure.WINDOW + 0.9 * measure.GRID_TOLERANCE * STEP
    assert abs(measure.tone(time, values, 10e6, NOMINAL, inside).amplitude - 1) < EXACT
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.tone(time, values, 10e6, NOMINAL, measure.WINDOW + 1.1 * measure.GRID_TOLERANCE * STEP)


def test_window_takes_the_samples_inside_it():
    time = grid()
    assert measure.window(time, NOMINAL) == slice(4096, 12288)
    assert measure.window(time, NOMINAL - 0.5 * measure.GRID_TOLERANCE * STEP) == slice(4096, 12288)
    assert measure.window(time, NOMINAL + 2 * measure.GRID_TOLERANCE * STEP) == slice(4097, 12289)
    assert measure.window(time, LOW) == slice(13312, 13312 + 8192)
    # 230 ns is 18841.6 steps
    assert measure.window(time, 230e-9) == slice(18842, 18842 + 8192)


def test_window_outside_the_time_scale_fails():
    time = grid()
    last = time[-1] - measure.WINDOW + STEP
    assert measure.window(time, last).stop == time.size
    for start in (last + STEP, -STEP):
        with pytest.raises(MeasureError, match="not inside the time scale"):
            measure.window(time, start)


def test_tone_must_be_below_half_the_sample_rate():
    time = grid(200e-9, measure.WINDOW / 64)
    values = cosine(time, 1.0, 310e6)
    assert abs(measure.tone(time, values, 310e6, NOMINAL).amplitude - 1) < EXACT
    with pytest.raises(MeasureError, match="half the sample rate"):
        measure.tone(time, values, 320e6, NOMINAL)


@pytest.mark.parametrize("frequency", [0.0, -10e6, math.nan])
def test_tone_frequency_must_be_positive(frequency):
    time = grid()
    with pytest.raises(MeasureError, match="frequency"):
        measure.tone(time, cosine(time, 1.0, 10e6), frequency, NOMINAL)


def test_tone_fails_on_bad_values():
    time = grid()
    values = cosine(time, 1.0, 10e6)
    values[12000] = math.nan
    with pytest.raises(MeasureError, match="nan"):
        measure.tone(time, values, 10e6, NOMINAL)
    assert measure.tone(time, values, 10e6, HIGH).amplitude > 0.99
    with pytest.raises(MeasureError, match="shape"):
        measure.tone(time, values[:-1], 10e6, NOMINAL)


# time scale

def test_printed_time_scale_is_uniform():
    time = grid()
    printed = np.array([float(f"{value:.8e}") for value in time])
    assert abs(measure.grid_step(printed) / STEP - 1) < 1e-9


def test_grid_limit():
    time = grid(200e-9)
    inside = time.copy()
    inside[5000] += 0.9 * measure.GRID_TOLERANCE * STEP
    assert abs(measure.grid_step(inside) / STEP - 1) < 1e-9
    outside = time.copy()
    outside[5000] -= 1.1 * measure.GRID_TOLERANCE * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        measure.grid_step(outside)


@pytest.mark.parametrize("time", [[0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.5, 2.0], [3.0, 2.0, 1.0]])
def test_time_scale_must_increase(time):
    with pytest.raises(MeasureError, match="does not increase"):
        measure.grid_step(time)


# waveform files

def test_reads_an_ngspice_file():
    waveform = measure.read_waveform(CASES / "wrdata_probe.txt")
    assert waveform.names == ("time", "v(a)", "v(b)")
    assert len(waveform.time) == 129
    assert abs(measure.grid_step(waveform.time) - measure.WINDOW / 64) < 1e-18
    swing = measure.tone(waveform.time, waveform.column("v(a)"), 10e6, NOMINAL)
    assert abs(swing.amplitude / 0.2 - 1) < 1e-3
    assert abs(swing.phase) < 1e-3
    fast = measure.tone(waveform.time, waveform.column("v(b)"), 50e6, NOMINAL)
    assert abs(fast.amplitude / 0.05 - 1) < 1e-3
    assert abs(fast.phase + math.pi / 2) < 1e-3
    assert measure.tone(waveform.time, waveform.column("v(b)"), 10e6, NOMINAL).amplitude < 1e-6


def test_reads_named_columns(tmp_path):
    path = tmp_path / "small.txt"
    path.write_text(" time  v(outp)  v(outn) \n 0 1.5 -2 \n 1e-9 2.5e-1 3 \n\n 2e-9 0 4 \n")
    waveform = measure.read_waveform(path)
    assert waveform.path == str(path)
    assert waveform.names == ("time", "v(outp)", "v(outn)")
    assert list(waveform.time) == [0.0, 1e-9, 2e-9]
    assert list(waveform.column("v(outp)")) == [1.5, 0.25, 0.0]
    assert list(waveform.differential("v(outp)", "v(outn)")) == [3.5, -2.75, -4.0]


def solver_points(stop, frequency, amplitude, widest=None, seed=3):
    """Irregular points at most SOLVER_STEP apart, as ngspice writes them, of a sine at frequency."""
    generator = np.random.default_rng(seed)
    steps = measure.SOLVER_STEP * generator.uniform(0.55, 1.0, size=int(stop / measure.SOLVER_STEP * 2))
    if widest is not None:
        steps[len(steps) // 2] = widest
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    return time, amplitude * np.sin(2 * math.pi * frequency * time)


def write_columns(path, time, *columns):
    rows = [" time v(a)"] + [f" {t:.12e} " + " ".join(f"{value:.12e}" for value in values)
                             for t, *values in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_solver_points_are_put_on_the_grid(tmp_path):
    time, values = solver_points(160e-9, measure.CONVERSION_RF, 2e-3)
    waveform = measure.read_waveform(write_columns(tmp_path / "raw.txt", time, values))
    assert measure.grid_step(waveform.time) == pytest.approx(measure.TIME_STEP, rel=1e-9)
    assert waveform.time[0] == 0 and waveform.time[-1] <= time[-1]
    read = measure.tone(waveform.time, waveform.column("v(a)"), measure.CONVERSION_RF, NOMINAL).amplitude
    assert read == pytest.approx(2e-3, rel=1e-4)


def test_the_spline_reads_the_rf_tone_where_linear_interpolation_reads_it_low(tmp_path):
    # hand estimate: linear interpolation between points h apart keeps about 1 - (2 pi f h)^2 / 12 of a tone
    time, values = solver_points(160e-9, measure.CONVERSION_RF, 1.0)
    grid = np.arange(0, 160e-9, measure.TIME_STEP)
    linear = measure.tone(grid, np.interp(grid, time, values), measure.CONVERSION_RF, NOMINAL).amplitude
    spline = measure.read_waveform(write_columns(tmp_path / "raw.txt", time, values))
    cubic = measure.tone(spline.time, spline.column("v(a)"), measure.CONVERSION_RF, NOMINAL).amplitude
    mean_step = np.mean(np.diff(time))
    assert 1 - linear == pytest.approx((2 * math.pi * measure.CONVERSION_RF * mean_step) ** 2 / 12, rel=0.5)
    assert abs(cubic - 1) < 1e-4 < 1 - linear


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False)])
def test_solver_step_limit(tmp_path, factor, passes):
    time, values = solver_points(160e-9, 10e6, 1.0, widest=factor * measure.SOLVER_STEP)
    path = write_columns(tmp_path / "raw.txt", time, values)
    if passes:
        measure.read_waveform(path)
    else:
        with pytest.raises(MeasureError, match="the solver stepped 24.44 ps after"):
            measure.read_waveform(path)


@pytest.mark.parametrize("limit", [None, 2 * measure.SOLVER_STEP])
@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False)])
def test_solver_step_limit_given(tmp_path, limit, factor, passes):
    largest = measure.SOLVER_STEP if limit is None else limit
    time, values = solver_points(160e-9, 10e6, 1.0, widest=factor * largest)
    path = write_columns(tmp_path / "raw.txt", time, values)
    keywords = {} if limit is None else {"largest_step": limit}
    allowed = "that the benches allow" if limit is None else "given for this run"
    if passes:
        measure.read_waveform(path, **keywords)
    else:
        with pytest.raises(MeasureError, match=f"more than the {largest * 1e12:.4g} ps {allowed}$"):
            measure.read_waveform(path, **keywords)


@pytest.mark.parametrize("factor, status", [(1.0009, 0), (1.0011, 1)])
def test_the_largest_step_option(tmp_path, capsys, files, factor, status):
    data = np.loadtxt(files["conversion"], skiprows=1)
    names = files["conversion"].read_text().split("\n", 1)[0].split()
    # a gap of four grid steps at 155 ns, between the nominal window and the next
    middle = round(155e-9 / STEP)
    keep = np.ones(len(data), dtype=bool)
    keep[middle - 1:middle + 2] = False
    data = data[keep]
    widest = 4 * STEP
    assert np.max(np.diff(data[:, 0])) == pytest.approx(widest)
    path = write(tmp_path / "gap.txt", {name: data[:, index] for index, name in enumerate(names)})
    code, out, err = run(capsys, "conversion", str(path), "--largest-step-ps", f"{widest / factor * 1e12:.9g}")
    assert code == status
    if status:
        assert "the solver stepped 48.83 ps after 154.98 ns" in err and "ps given for this run" in err
    else:
        assert figures(out)["gain_db"] == pytest.approx(11.0, abs=1e-3) and not err
    assert run(capsys, "conversion", str(path))[0] == 1


@pytest.mark.parametrize("value", ["0", "-24.4", "nan"])
def test_the_largest_step_option_refuses_a_step_that_is_not_positive(tmp_path, capsys, value):
    time, values = solver_points(160e-9, 10e6, 1.0)
    path = write_columns(tmp_path / "raw.txt", time, values)
    code, _, err = run(capsys, "conversion", str(path), "--largest-step-ps", value)
    assert code == 1 and "largest step" in err and err.count("\n") == 1


BAD_FILES = {
    "empty": ("", "is empty"),
    "blank": ("\n  \n", "is empty"),
    "no header": ("0 1 2\n1e-9 1 2\n", "no header"),
    "header only": ("time v(a)\n", "holds 0 rows"),
    "one row": ("time v(a)\n0 1\n", "holds 1 rows"),
    "garbled number": ("time v(a)\n0 1\n1e-9 1.2.3\n2e-9 1\n", "line 3: '1.2.3' is not a number"),
    "short row": ("time v(a) v(b)\n0 1 2\n1e-9 1\n2e-9 1 2\n", "line 3 holds 2 values, the header names 3"),
    "long row": ("time v(a)\n0 1\n1e-9 1 2\n", "line 3 holds 3 values, the header names 2"),
    "not finite": ("time v(a)\n0 1\n1e-9 nan\n", "line 3: 'nan' is not a finite number"),
    "repeated name": ("time v(a) time v(b)\n0 1 0 2\n1e-9 1 1e-9 2\n", "names time more than once"),
    "time only": ("time\n0\n1e-9\n", "only the time scale"),
    "solver step too long": ("time v(a)\n0 1\n1e-9 1\n3e-9 1\n", "the solver stepped 2000 ps after 1 ns"),
    "not increasing": ("time v(a)\n0 1\n1e-9 1\n1e-9 1\n", "does not increase"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_file_fails(tmp_path, case):
    text, message = BAD_FILES[case]
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as raised:
        measure.read_waveform(path)
    assert str(path) in str(raised.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_waveform(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_waveform(tmp_path)


def test_absent_column_fails(tmp_path):
    path = tmp_path / "small.txt"
    path.write_text("time v(outp)\n0 1\n1e-9 2\n")
    waveform = measure.read_waveform(path)
    with pytest.raises(MeasureError, match=r"no column 'v\(outn\)', the file holds time, v\(outp\)"):
        waveform.column("v(outn)")
    with pytest.raises(MeasureError, match="no column 'time'"):
        waveform.column("time")


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# levels and gains

def test_dbm_convention():
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert measure.dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)
    assert measure.dbm(2.0) - measure.dbm(1.0) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert measure.dbm(1.0, resistance=25.0) == pytest.approx(10 * math.log10(20), abs=1e-12)


@pytest.mark.parametrize("peak", [0.0, -1.0, math.nan, math.inf])
def test_dbm_needs_a_positive_peak(peak):
    with pytest.raises(MeasureError, match="peak voltage"):
        measure.dbm(peak)


def test_gain_sense():
    assert measure.gain_db(10.0, 1.0) == pytest.approx(20.0, abs=1e-12)
    assert measure.gain_db(1.0, 10.0) == pytest.approx(-20.0, abs=1e-12)
    assert measure.gain_db(3.5, 1.0) == pytest.approx(20 * math.log10(3.5), abs=1e-12)
    for output, rf in ((0.0, 1.0), (1.0, 0.0), (math.nan, 1.0)):
        with pytest.raises(MeasureError, match="amplitude"):
            measure.gain_db(output, rf)


@pytest.mark.parametrize("values", [[9.5, 11.0, 12.0], [12.0, 11.0, 9.5], [11.0, 9.5, 12.0], [11.0, 12.0, 9.5]])
def test_least_greatest_and_spread(values):
    assert measure.least(values) == 9.5
    assert measure.greatest(values) == 12.0
    assert measure.spread(values) == 2.5


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [[1.0, 2.0]]])
def test_least_greatest_and_spread_fail(values):
    for pick in (measure.least, measure.greatest, measure.spread):
        with pytest.raises(MeasureError):
            pick(values)


# intercepts

INPUTS = np.array([-30.0, -25.0, -20.0])


def lines(iip, order, gain=10.0, inputs=INPUTS):
    """Fundamental and product levels that meet at the input level iip."""
    return inputs + gain, order * inputs + gain - (order - 1) * iip


@pytest.mark.parametrize("order, iip", [(2, 35.0), (3, -2.0)])
def test_intercept_of_exact_lines(order, iip):
    fundamental, product = lines(iip, order)
    found = measure.intercept(INPUTS, fundamental, product, order)
    assert found.intercept_dbm == pytest.approx(iip, abs=1e-9)
    assert found.slope_fundamental == pytest.approx(1.0, abs=1e-9)
    assert found.slope_product == pytest.approx(order, abs=1e-9)
    assert found.order == order
    backwards = measure.intercept(INPUTS[::-1], fundamental[::-1], product[::-1], order)
    assert backwards.intercept_dbm == pytest.approx(iip, abs=1e-9)


def test_intercept_from_two_levels():
    fundamental, product = lines(-2.0, 3, inputs=INPUTS[:2])
    assert measure.intercept(INPUTS[:2], fundamental, product, 3).intercept_dbm == pytest.approx(-2.0, abs=1e-9)


def test_intercept_needs_two_levels():
    with pytest.raises(MeasureError, match="two input levels or more, not 1"):
        measure.intercept([-30.0], [-20.0], [-70.0], 3)


@pytest.mark.parametrize("gap, passes", [(1.1, True), (0.9, False), (0.0, False)])
def test_level_spacing_limit(gap, passes):
    inputs = np.array([-30.0, -20.0 - gap, -20.0])
    fundamental, product = lines(-2.0, 3, inputs=inputs)
    if passes:
        assert measure.intercept(inputs, fundamental, product, 3).intercept_dbm == pytest.approx(-2.0, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="closer than"):
            measure.intercept(inputs, fundamental, product, 3)


@pytest.mark.parametrize("top, passes", [(-0.01, True), (0.01, False)])
def test_product_must_stay_below_the_fundamental(top, passes):
    inputs = np.array([-10.0, -5.0, top])
    fundamental, product = lines(0.0, 3, inputs=inputs)
    if passes:
        assert measure.intercept(inputs, fundamental, product, 3).intercept_dbm == pytest.approx(0.0, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match=f"at {top:.3f} dBm the order-3 product"):
            measure.intercept(inputs, fundamental, product, 3)


@pytest.mark.parametrize("which", ["fundamental", "product"])
@pytest.mark.parametrize("error", [0.24, -0.24, 0.26, -0.26])
def test_slope_limit(which, error):
    fundamental, product = lines(-2.0, 3)
    if which == "fundamental":
        fundamental = fundamental + error * (INPUTS + 25.0)
        name, nominal = "fundamental", 1
    else:
        product = product + error * (INPUTS + 25.0)
        name, nominal = "order-3 product", 3
    if abs(error) < measure.SLOPE_LIMIT:
        found = measure.intercept(INPUTS, fundamental, product, 3)
        assert (found.slope_fundamental if nominal == 1 else found.slope_product) == pytest.approx(nominal + error)
    else:
        with pytest.raises(MeasureError, match=f"the {name} has a free-fit slope of {nominal + error:.3f}"):
            measure.intercept(INPUTS, fundamental, product, 3)


@pytest.mark.parametrize("index", [0, 2])
def test_bad_point_is_named(index):
    fundamental, product = lines(-2.0, 3)
    product[index] += 3.0
    with pytest.raises(MeasureError, match=f"the point at {INPUTS[index]:.3f} dBm lies furthest"):
        measure.intercept(INPUTS, fundamental, product, 3)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_intercept_fails_on_nan(which):
    arrays = [INPUTS.copy(), *lines(-2.0, 3)]
    arrays[which][1] = math.nan
    with pytest.raises(MeasureError, match="holds nan at position 1"):
        measure.intercept(*arrays, 3)


def test_intercept_fails_on_bad_arguments():
    fundamental, product = lines(-2.0, 3)
    with pytest.raises(MeasureError, match="3 input levels, 3 fundamental levels and 2 product levels"):
        measure.intercept(INPUTS, fundamental, product[:2], 3)
    for order in (1, 2.0, True):
        with pytest.raises(MeasureError, match="order"):
            measure.intercept(INPUTS, fundamental, product, order)


# conversion bench

def test_conversion_gain_and_flatness(files):
    found = measure.conversion(measure.read_waveform(files["conversion"]))
    assert found["gain_db"] == pytest.approx(11.0, abs=1e-6)
    assert found["flatness_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("gains, flatness", [((11.0, 9.5, 12.0), 2.5), ((11.0, 12.0, 9.5), 2.5),
                                             ((9.0, 10.0, 11.0), 2.0), ((11.0, 10.0, 9.0), 2.0)])
def test_conversion_flatness_in_both_orders(tmp_path, gains, flatness):
    found = measure.conversion(measure.read_waveform(conversion_file(tmp_path / "lo.txt", gains)))
    assert found["gain_db"] == pytest.approx(gains[0], abs=1e-6)
    assert found["flatness_db"] == pytest.approx(flatness, abs=1e-6)


def test_conversion_lo_peak(files):
    found = measure.conversion(measure.read_waveform(files["conversion"]))
    assert found["lo_peak_mv"] == pytest.approx(1e3 * LO_PEAK, rel=1e-6)


def test_conversion_output_offset(files):
    # conversion_file puts 3 mV of dc on OUTP − OUTN beside its tones
    found = measure.conversion(measure.read_waveform(files["conversion"]))
    assert found["output_offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert found["outp_minus_outn_mv"] == pytest.approx(3.0, abs=1e-6)


def test_output_offset_is_a_magnitude_in_both_orders(tmp_path):
    path = conversion_file(tmp_path / "a.txt", (11, 10, 12))
    names = path.read_text().splitlines()[0].split()
    swapped = path.read_text().replace(names[1], "#p").replace(names[2], names[1]).replace("#p", names[2], 1)
    (tmp_path / "b.txt").write_text(swapped)
    first = measure.output_offset(measure.read_waveform(path))
    second = measure.output_offset(measure.read_waveform(tmp_path / "b.txt"))
    assert first == pytest.approx(3.0, abs=1e-6)
    assert second == pytest.approx(-3.0, abs=1e-6)
    found = measure.conversion(measure.read_waveform(tmp_path / "b.txt"))
    assert (found["output_offset_mv"], found["outp_minus_outn_mv"]) == pytest.approx((3.0, -3.0), abs=1e-6)


def test_output_offset_sees_only_the_nominal_window(tmp_path):
    time = grid(CONVERSION_END)
    start, length = measure.CONVERSION_WINDOWS[0]
    inside = (time >= start - 1e-13) & (time < start + length - 1e-13)
    output = np.where(inside, 0.0002, 0.05) + cosine(time, 0.02, measure.LO_FREQUENCY)
    columns = bench_columns(time, output, cosine(time, 0.01, measure.CONVERSION_RF))
    path = write(tmp_path / "o.txt", columns)
    assert measure.output_offset(measure.read_waveform(path)) == pytest.approx(0.2, abs=1e-9)


def test_output_offset_needs_the_window(tmp_path):
    time = grid(NOMINAL + measure.WINDOW / 2)
    path = write(tmp_path / "short.txt", bench_columns(time, 0.001 + 0 * time, 0 * time))
    with pytest.raises(MeasureError, match="not inside the time scale"):
        measure.output_offset(measure.read_waveform(path))


def test_conversion_needs_the_lo_base(tmp_path):
    path = conversion_file(tmp_path / "nolo.txt", (11, 10, 12))
    lines = path.read_text().splitlines()
    trimmed = [line[:-17] for line in lines]
    path.write_text("\n".join(trimmed) + "\n")
    with pytest.raises(MeasureError, match="v\\(xdut.loa\\)"):
        measure.conversion(measure.read_waveform(path))


def test_conversion_file_end(tmp_path):
    # the third window ends one step before the last sample of a run to CONVERSION_END
    last = math.floor(CONVERSION_END / STEP + 1e-9) * STEP - STEP
    whole = measure.conversion(measure.read_waveform(conversion_file(tmp_path / "whole.txt", (11, 10, 12), last)))
    assert set(whole) == {"gain_db", "flatness_db", "lo_peak_mv", "output_offset_mv", "outp_minus_outn_mv",
                          "tail_a_margin_v", "tail_b_margin_v", "tail_margin_v", "tail_margin_at_ns"}
    for name, end in [("short", last - STEP), ("nominal", NOMINAL + measure.WINDOW)]:
        path = conversion_file(tmp_path / f"{name}.txt", (11, 10, 12), end)
        with pytest.raises(MeasureError, match="not inside the time scale"):
            measure.conversion(measure.read_waveform(path))


def test_conversion_tail_margin(files):
    found = measure.conversion(measure.read_waveform(files["conversion"]))
    assert found["tail_a_margin_v"] == pytest.approx(0.025, abs=1e-8)
    assert found["tail_b_margin_v"] == pytest.approx(0.035, abs=1e-8)
    assert found["tail_margin_v"] == pytest.approx(0.025, abs=1e-8)
    assert found["tail_margin_at_ns"] == pytest.approx(6000 * STEP * 1e9, abs=1e-6)


# tail saturation margin, on files of ten-nanosecond points in tests/cases/measure

def tail_figures(name):
    return measure.tail_margin(measure.read_waveform(CASES / name))


@pytest.mark.parametrize("name, least", [("tail_just_above.txt", 0.001), ("tail_just_below.txt", -0.001)])
def test_tail_margin_just_past_zero(name, least):
    found = tail_figures(name)
    assert found["tail_a_margin_v"] == pytest.approx(least, abs=1e-9)
    assert found["tail_b_margin_v"] == pytest.approx(0.03, abs=1e-9)
    assert found["tail_margin_v"] == pytest.approx(least, abs=1e-9)
    assert found["tail_margin_at_ns"] == pytest.approx(90, abs=1e-6)


@pytest.mark.parametrize("name, margins, at_ns", [("tail_a_worse.txt", (0.010, 0.020), 60),
                                                  ("tail_b_worse.txt", (0.020, 0.010), 120)])
def test_tail_margin_takes_the_worse_tail_in_both_orders(name, margins, at_ns):
    found = tail_figures(name)
    assert (found["tail_a_margin_v"], found["tail_b_margin_v"]) == pytest.approx(margins, abs=1e-9)
    assert found["tail_margin_v"] == pytest.approx(0.010, abs=1e-9)
    assert found["tail_margin_at_ns"] == pytest.approx(at_ns, abs=1e-6)


def test_tail_margin_holds_the_ends_of_the_window_and_nothing_outside():
    # each file dips 30 or 40 mV below zero at 30, 40, 150, 160 and 170 ns, outside the window
    found = tail_figures("tail_window_edges.txt")
    assert found["tail_a_margin_v"] == pytest.approx(0.005, abs=1e-9)
    assert found["tail_b_margin_v"] == pytest.approx(0.004, abs=1e-9)
    assert found["tail_margin_v"] == pytest.approx(0.004, abs=1e-9)
    assert found["tail_margin_at_ns"] == pytest.approx(140, abs=1e-6)


def test_tail_margin_prints_to_the_microvolt(tmp_path, capsys):
    path = conversion_file(tmp_path / "below.txt", (11, 11, 11), tail_margins={"a": (-4e-5, 6000), "b": (4e-5, 9000)})
    status, out, err = run(capsys, "conversion", str(path))
    assert status == 0 and err == ""
    assert "tail_a_margin_v = -0.000040\ntail_b_margin_v = 0.000040\ntail_margin_v = -0.000040\n" in out
    assert measure.printed("tail_margin_v", -0.0000412) == "tail_margin_v = -0.000041"
    assert measure.printed("tail_margin_at_ns", 90) == "tail_margin_at_ns = 90.0000"
    assert measure.printed("gain_db", 11.23456) == "gain_db = 11.2346"


TAIL_FAILURES = {
    "tail_no_vds.txt": "no column 'vds_tail_b', the file holds time, vds_tail_a, vdss_tail_a, vdss_tail_b",
    "tail_no_vdss.txt": "no column 'vdss_tail_a', the file holds time, vds_tail_a, vds_tail_b, vdss_tail_b",
    "tail_garbled.txt": "line 9: '0.14l0' is not a number",
    "tail_zero_vdss.txt": "vdss_tail_b is 0 V at 50 ns, so the simulator gave no saturation voltage",
    "tail_still_vdss.txt": "vdss_tail_a holds 0.1405 V at every point of the window from 50 ns, so the simulator "
                           "did not update it in the transient",
}


@pytest.mark.parametrize("name", TAIL_FAILURES)
def test_tail_margin_fails_on_a_bad_file(capsys, name):
    path = CASES / name
    with pytest.raises(MeasureError) as raised:
        tail_figures(name)
    assert str(raised.value) == f"{path}: {TAIL_FAILURES[name]}"
    status, out, err = run(capsys, "conversion", str(path))
    assert status == 1 and out == ""
    assert err == f"measure conversion: {path}: {TAIL_FAILURES[name]}\n"


def test_tail_margin_needs_the_window(tmp_path):
    lines = (CASES / "tail_a_worse.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:12]) + "\n")
    with pytest.raises(MeasureError, match="not inside the time scale"):
        measure.tail_margin(measure.read_waveform(short))


# two-tone bench

def hand_iip3():
    return measure.dbm(math.sqrt(4 / 3 * abs(A1 / A3)))


def hand_iip2():
    return measure.dbm(abs(A1 / A2))


def test_polynomial_coefficients_match_the_intercepts():
    assert math.sqrt(4 / 3 * abs(A1 / A3)) == pytest.approx(IIP3_AMPLITUDE)
    assert hand_iip3() == pytest.approx(3.98, abs=0.01)
    assert hand_iip2() == pytest.approx(43.98, abs=0.01)


def test_twotone_levels(files):
    levels = measure.twotone_levels(measure.read_waveform(files["twotone"]))
    for level, below in zip(levels, TWOTONE_LEVELS_DB):
        amplitude = IIP3_AMPLITUDE * 10 ** (below / 20)
        assert level["input_dbm"] == pytest.approx(measure.dbm(amplitude), abs=PRINTED_DB)
        assert level["im2_dbm"] == pytest.approx(measure.dbm(A2 * amplitude**2), abs=PRINTED_DB)
        assert level["im3_dbm"] == pytest.approx(measure.dbm(0.75 * abs(A3) * amplitude**3), abs=PRINTED_DB)
        compressed = A1 * amplitude + 2.25 * A3 * amplitude**3
        assert level["fundamental_dbm"] == pytest.approx(measure.dbm(abs(compressed)), abs=PRINTED_DB)


def test_twotone_intercepts_match_the_hand_calculation(files):
    found = measure.twotone(measure.read_waveform(files["twotone"]))
    assert found["iip3_dbm"] == pytest.approx(hand_iip3(), abs=INTERCEPT_TOLERANCE)
    assert found["iip2_dbm"] == pytest.approx(hand_iip2(), abs=INTERCEPT_TOLERANCE)
    assert found["slope_fund"] == pytest.approx(1.0, abs=0.01)
    assert found["slope_im2"] == pytest.approx(2.0, abs=PRINTED_DB)
    assert found["slope_im3"] == pytest.approx(3.0, abs=PRINTED_DB)


@pytest.mark.parametrize("side", measure.TWOTONE_IM3)
def test_twotone_takes_the_larger_im3(tmp_path, side):
    waveform = measure.read_waveform(twotone_file(tmp_path / "side.txt", extra_im3=side))
    for level, below in zip(measure.twotone_levels(waveform), TWOTONE_LEVELS_DB):
        amplitude = IIP3_AMPLITUDE * 10 ** (below / 20)
        assert level["im3_dbm"] == pytest.approx(measure.dbm(1.5 * abs(A3) * amplitude**3), abs=PRINTED_DB)
    found = measure.twotone(waveform)
    assert found["iip3_dbm"] == pytest.approx(hand_iip3() - 10 * math.log10(2), abs=INTERCEPT_TOLERANCE)
    assert found["iip2_dbm"] == pytest.approx(hand_iip2(), abs=INTERCEPT_TOLERANCE)


def test_twotone_needs_all_three_windows(tmp_path):
    path = twotone_file(tmp_path / "short.txt", end=370e-9)
    with pytest.raises(MeasureError, match=f"{path}: .*window from 275 ns to 375 ns is not inside"):
        measure.twotone(measure.read_waveform(path))


# command line

def test_command_conversion(files, capsys):
    status, out, err = run(capsys, "conversion", str(files["conversion"]))
    assert status == 0 and err == ""
    assert out == ("gain_db = 11.0000\nflatness_db = 0.0000\nlo_peak_mv = 112.0000\noutput_offset_mv = 3.0000\n"
                   "outp_minus_outn_mv = 3.0000\ntail_a_margin_v = 0.025000\ntail_b_margin_v = 0.035000\n"
                   "tail_margin_v = 0.025000\ntail_margin_at_ns = 73.2422\n")


def test_command_twotone(files, capsys):
    status, out, err = run(capsys, "twotone", str(files["twotone"]))
    assert status == 0 and err == ""
    printed = figures(out)
    assert list(printed) == ["iip3_dbm", "iip3_direct_dbm", "slope_fund", "slope_im3", "iip2_dbm", "slope_im2"]
    assert printed["iip3_dbm"] == pytest.approx(hand_iip3(), abs=INTERCEPT_TOLERANCE)
    assert printed["iip2_dbm"] == pytest.approx(hand_iip2(), abs=INTERCEPT_TOLERANCE)


def test_command_runs_as_a_module(files):
    done = subprocess.run([sys.executable, "-m", "irismixsizer.measure", "conversion", str(files["conversion"])],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_db"] == pytest.approx(11.0, abs=1e-4)
    missing = subprocess.run([sys.executable, "-m", "irismixsizer.measure", "twotone", "absent.txt"],
                             capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert missing.returncode != 0
    assert missing.stdout == ""
    assert "absent.txt: no such file" in missing.stderr


@pytest.mark.parametrize("bench", ["conversion", "twotone"])
@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no column"])
def test_command_fails_on_bad_files(tmp_path, capsys, bench, case):
    path = tmp_path / "bad.txt"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        path.write_text("time v(outp) v(outn) v(rfp) v(rfn)\n0 1 1 1 1\n1e-9 1 1 x 1\n")
    elif case == "no column":
        path.write_text("time v(outp) v(outn) v(rfp)\n0 1 1 1\n1e-9 1 1 1\n")
    status, out, err = run(capsys, bench, str(path))
    assert status != 0
    assert out == ""
    assert err.startswith(f"measure {bench}: {path}: ")


def test_command_fails_when_a_tone_is_missing(tmp_path, capsys):
    time = grid()
    columns = bench_columns(time, cosine(time, 0.03, 10e6), np.zeros(time.size)) | tail_columns(time)
    columns[measure.LO_BASE] = cosine(time, LO_PEAK, measure.LO_FREQUENCY)
    path = write(tmp_path / "no_rf.txt", columns)
    status, out, err = run(capsys, "conversion", str(path))
    assert status != 0 and out == ""
    assert "input amplitude = 0.0 must be positive" in err


def test_command_leaves_out_iip2_on_a_bad_point(tmp_path, capsys):
    path = twotone_file(tmp_path / "bad_im2.txt", a2=(A2, A2, 2 * A2))
    status, out, err = run(capsys, "twotone", str(path))
    assert status == 0
    printed = figures(out)
    assert "iip2_dbm" not in printed and "slope_im2" not in printed
    assert printed["iip3_dbm"] == pytest.approx(hand_iip3(), abs=INTERCEPT_TOLERANCE)
    top = measure.dbm(IIP3_AMPLITUDE * 10 ** (TWOTONE_LEVELS_DB[-1] / 20))
    assert f"measure twotone: iip2_dbm not measured: {path}: the order-2 product has a free-fit slope of 2.75" in err
    assert f"the point at {top:.3f} dBm lies furthest" in err


def test_command_fails_on_a_bad_im3_point(tmp_path, capsys):
    path = twotone_file(tmp_path / "bad_im3.txt", a3=(A3, A3, 2 * A3))
    status, out, err = run(capsys, "twotone", str(path))
    assert status != 0 and out == ""
    assert f"measure twotone: {path}: the order-3 product has a free-fit slope of" in err


def test_direct_iip3_at_the_lowest_level(files):
    found = measure.twotone(measure.read_waveform(files["twotone"]))
    assert found["iip3_direct_dbm"] == pytest.approx(hand_iip3(), abs=INTERCEPT_TOLERANCE)
