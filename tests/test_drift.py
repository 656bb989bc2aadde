import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erf

from irismixsizer import drift, measure
from irismixsizer.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "drift"
STEP = measure.TIME_STEP
PERIOD = drift.PERIOD
LIMIT = drift.SETTLE_LIMIT
GDS = "ab" * 32
CIRCUIT = ".subckt bhmix VDD VSS LO RFP RFN OUTP OUTN\nR0 vb vb__1 2.5\n.ends\n"
REDUCED = f"* reduced by irismixsizer reduce from x of y (sha256 {GDS}): 1 of 2 dropped\n* bhmix, extracted by Magic\n"

# a coarse grid keeps the files of a whole run folder small; 12.5 ns is 128 of its steps
COARSE = drift.RIPPLE_LENGTH / 128

# the fit sees the period means of an exact exponential, so it is off only by the spline's rounding
FIT_TOLERANCE = 1e-3


def grid(step=STEP, stop=drift.STOP):
    return np.arange(round(stop / step) + 1) * step


def ripple(time, amplitude):
    return amplitude * np.sin(2 * np.pi * measure.LO_FREQUENCY * time) \
        + 0.3 * amplitude * np.cos(4 * np.pi * measure.LO_FREQUENCY * time + 0.4)


def bump(time, height, centre=200e-9, width=5e-9):
    return height * np.exp(-((time - centre) / width) ** 2 / 2)


def bump_height(peak_mean, width=5e-9):
    """Height of a gaussian whose largest period mean is peak_mean."""
    return peak_mean * PERIOD / (width * math.sqrt(2 * math.pi) * erf(PERIOD / (2 * math.sqrt(2) * width)))


# averages over whole LO periods

def test_a_period_mean_removes_the_lo_and_keeps_the_level():
    time = grid()
    values = 1.04 + ripple(time, 0.044)
    found = drift.averages(time, values, drift.TIMES)
    assert np.max(np.abs(found - 1.04)) < 1e-8


@pytest.mark.parametrize("periods", [0.5, 1.5, 1 + 1e-5, 3 - 1e-5])
def test_a_window_that_is_not_whole_lo_periods_fails(periods):
    time = grid()
    with pytest.raises(MeasureError, match="not a whole number"):
        drift.averages(time, np.ones_like(time), [100e-9], periods * PERIOD)


@pytest.mark.parametrize("periods", [1, 3, 15])
def test_whole_lo_periods_pass(periods):
    time = grid()
    assert drift.averages(time, np.full_like(time, 0.5), [100e-9], periods * PERIOD)[0] == pytest.approx(0.5)


def test_a_window_before_the_run_fails():
    time = grid()
    with pytest.raises(MeasureError, match="not inside the time scale"):
        drift.averages(time, np.ones_like(time), [PERIOD / 2])


# the slow time constant

@pytest.mark.parametrize("tau", [30e-9, 80e-9, 144e-9])
def test_an_exponential_drift_gives_back_its_time_constant(tau):
    time = grid()
    values = 1.044 + 0.006 * np.exp(-time / tau) - 0.01 * np.exp(-time / 2e-9) + ripple(time, 0.044)
    fit = drift.time_constant(time, values)
    assert fit.time_constant == pytest.approx(tau, rel=FIT_TOLERANCE)
    assert fit.final == pytest.approx(1.044, abs=1e-7)
    mean = tau / PERIOD * (math.exp(PERIOD / tau) - 1)
    assert fit.amplitude == pytest.approx(0.006 * mean * math.exp(-drift.FIT_START / tau), rel=FIT_TOLERANCE)


def test_a_flat_net_has_no_time_constant():
    time = grid()
    with pytest.raises(MeasureError, match="residual"):
        drift.time_constant(time, 1.04 + 1e-9 * np.sin(time / 7e-9))


# settling of OUTP - OUTN

@pytest.mark.parametrize("amplitude", [0.2e-3, -0.05e-3])
def test_an_exponential_settles_when_its_period_mean_comes_within_the_limit(amplitude):
    time, tau = grid(), 60e-9
    values = 40e-6 + amplitude * np.exp(-time / tau) + ripple(time, 2e-6)
    settled = drift.settling(time, values)
    scale = abs(amplitude) * tau / PERIOD * (math.exp(PERIOD / tau) - 1)
    expected = -tau * math.log(LIMIT / scale + math.exp(-drift.FINAL / tau))
    assert expected <= settled <= expected + STEP * 1.001


def test_a_bump_just_past_the_limit_delays_the_settling():
    time = grid()
    settled = drift.settling(time, 30e-6 + bump(time, bump_height(LIMIT * 1.001)))
    assert 200e-9 < settled < 200e-9 + PERIOD


def test_a_bump_just_inside_the_limit_is_settled_from_the_start():
    time = grid()
    assert drift.settling(time, 30e-6 + bump(time, bump_height(LIMIT * 0.999))) == pytest.approx(PERIOD, abs=STEP)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_settling_takes_either_sign_of_the_deviation(sign):
    time = grid()
    assert drift.settling(time, sign * bump(time, bump_height(LIMIT * 1.001))) > 200e-9


def test_the_worst_settling_is_the_longest_in_either_order():
    assert drift.worst({"seed 1": 10e-9, "seed 4": 173e-9}) == ("seed 4", 173e-9)
    assert drift.worst({"seed 4": 173e-9, "seed 1": 10e-9}) == ("seed 4", 173e-9)
    assert drift.worst({"seed 1": 173e-9, "seed 4": 10e-9}) == ("seed 1", 173e-9)
    with pytest.raises(MeasureError):
        drift.worst({})


# run folders

def write(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as file:
        file.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            file.write("".join(f" {value: .8e} " for value in row) + "\n")


def run_folder(folder, seed=None, offset=40e-6):
    folder.mkdir(parents=True)
    models = "_mismatch" if seed else ""
    (folder / "run.sp").write_text(f"* run at typ\n.lib cornerMOSlv.lib mos_tt{models}\n"
                                   f".option seed={seed or 1} sparse\n.temp 27\n")
    (folder / "cells.spice").write_text(f"* The cells of bench drift\n* bhmix, extracted by the project\n{CIRCUIT}")
    time = grid(COARSE)
    slow = np.exp(-time / 80e-9)
    write(folder / drift.FILE, time, {
        drift.VB: 1.044 + 0.006 * slow + ripple(time, 0.044), drift.EA: 0.305 + 0.005 * slow,
        drift.EB: 0.305 + 0.005 * slow, "v(outp)": 0.674 + offset / 2 - 0.004 * slow,
        "v(outn)": 0.674 - offset / 2 - 0.004 * slow, drift.SUPPLY: -3.279e-3 - 3e-6 * slow})
    return folder


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = tmp_path_factory.mktemp("probe_drift")
    for label, corner, seed, probe, folder in drift.RUNS:
        run_folder(root / folder, seed)
    (root / "reduced.spice").write_text(REDUCED + CIRCUIT)
    return root


def run_main(root, out, capsys):
    code = drift.main([str(root), "--reduced", str(root / "reduced.spice"), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def failed(code, err, *words):
    assert code == 1 and err.startswith("irismixsizer drift: ") and err.count("\n") == 1, err
    for word in words:
        assert word in err


def test_a_whole_set_of_runs_writes_the_document(root, tmp_path, capsys):
    out = tmp_path / "probe_drift.md"
    code, printed, err = run_main(root, out, capsys)
    assert code == 0 and not err
    text = out.read_text()
    command = f"python -m irismixsizer.drift {root} --reduced {root / 'reduced.spice'} --out {out}"
    assert text.startswith(f"<!-- generated by `{command}` at commit ")
    assert "| EA (mV) | 310.00 | 309.72 |" in text
    assert "| OUTP − OUTN (mV) | 0.0400 | 0.0400 |" in text
    assert f"sha256 {GDS[:12]}" in text
    assert "| typ | 80.0 |" in text


@pytest.fixture
def copy(root, tmp_path):
    return Path(shutil.copytree(root, tmp_path / "runs"))


def test_a_missing_file_fails(copy, tmp_path, capsys):
    (copy / drift.RUNS[3][4] / drift.FILE).unlink()
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "typ_sample_2/drift.txt: no such file")
    assert not (tmp_path / "out.md").exists()


def test_a_missing_column_fails(copy, tmp_path, capsys):
    shutil.copy(CASES / "no_supply.txt", copy / drift.RUNS[1][4] / drift.FILE)
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "slow/drift.txt: no column 'i(vdd)'")


def test_a_garbled_line_fails(copy, tmp_path, capsys):
    shutil.copy(CASES / "garbled.txt", copy / drift.RUNS[0][4] / drift.FILE)
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "line 3: '3.10720e-01.01' is not a number")


def test_a_mismatch_run_without_its_seed_fails(copy, tmp_path, capsys):
    deck = copy / drift.RUNS[2][4] / "run.sp"
    deck.write_text(deck.read_text().replace("seed=1 ", "seed=7 "))
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "the deck has seed 7", "needs seed 1")


def test_a_plain_run_with_mismatch_models_fails(copy, tmp_path, capsys):
    deck = copy / drift.RUNS[0][4] / "run.sp"
    deck.write_text(deck.read_text().replace("mos_tt\n", "mos_tt_mismatch\n"))
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "the run has no seed")


def test_a_run_of_another_netlist_fails(copy, tmp_path, capsys):
    cells = copy / drift.RUNS[5][4] / "cells.spice"
    cells.write_text(cells.read_text().replace("2.5", "2.6"))
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "cells.spice: the circuit differs from")


def test_a_netlist_that_reduce_did_not_write_fails(copy, tmp_path, capsys):
    (copy / "reduced.spice").write_text("* bhmix, extracted by Magic\n" + CIRCUIT)
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "not a netlist reduced by irismixsizer reduce")


def test_a_run_that_does_not_start_at_the_operating_point_fails(copy, tmp_path, capsys):
    path = copy / drift.RUNS[0][4] / drift.FILE
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(lines[0] + "".join(lines[2:]))
    failed(*run_main(copy, tmp_path / "out.md", capsys)[::2], "not at the LO-off operating point")
