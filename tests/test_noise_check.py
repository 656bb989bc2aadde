import math
import subprocess

import numpy as np
import pytest

from irismixsizer import frozen, measure, noise_check
from irismixsizer.noise_check import NOISE_STEP, NoiseCheckError
from irismixsizer.noise_engine import NoiseEngineError


# devices to sources

@pytest.mark.parametrize("model, nets, source", [
    ("npn13g2", ["outp", "loa", "ea", "vss"], "qa1"),
    ("npn13g2", ["outn", "rfp", "ea", "vss"], "qa2"),
    ("npn13g2", ["outn", "lob", "eb", "vss"], "qb1"),
    ("npn13g2", ["outp", "rfn", "eb", "vss"], "qb2"),
    ("sg13_lv_nmos", ["ea", "ntail", "da", "vss"], "ta"),
    ("rppd", ["db", "vss"], "tb"),
    ("sg13_lv_pmos", ["outp", "nbl", "sbp", "vdd"], "bp"),
    ("rppd", ["vdd", "sbn"], "bn"),
    ("rppd", ["loa", "vb"], "rta"),
    ("rppd", ["vb", "lob"], "rtb"),
    ("sg13_lv_nmos", ["nb1", "nb1", "vss", "vss"], None),
    ("r", ["outp", "outp"], None),
])
def test_source_of_each_device(model, nets, source):
    assert noise_check.source_of(model, nets) == source


def test_a_pair_device_on_no_known_base_fails():
    with pytest.raises(NoiseCheckError, match="fits 0"):
        noise_check.source_of("npn13g2", ["outp", "lob", "ea", "vss"])


def instances():
    table = {}
    for name, (_, _, keys) in noise_check.SOURCES.items():
        group = noise_check.SOURCES[name][0]
        if group == "pairs":
            nets = [*keys, "ea", "vss"]
        elif group == "rt":
            nets = [keys[0], "vb"]
        else:
            nets = [keys[0], "ntail" if group == "tails" else "nbl", keys[1], "vss" if group == "tails" else "vdd"]
        model = {"pairs": "npn13g2", "tails": "sg13_lv_nmos", "bleeders": "sg13_lv_pmos", "rt": "rppd"}[group]
        table[f"x{name}"] = (model, nets)
    table["xbias"] = ("sg13_lv_nmos", ["nb1", "nb1", "vss", "vss"])
    return table


def plot(scale=1.0):
    entries = {f"onoise_q.xdut.x{name}.dev": scale * (index + 1) for index, name in enumerate(noise_check.SOURCES)}
    entries["onoise_q.xdut.xqa1.dev_ic"] = 99.0
    entries["onoise_n.xdut.xbias.dev"] = 7.0
    entries["onoise_rrf"] = 3.0
    entries["onoise_spectrum"] = 1.0
    return entries


def test_source_densities_square_and_sum_each_source():
    found = noise_check.source_densities(plot(), instances())
    assert found == {name: float(index + 1) ** 2 for index, name in enumerate(noise_check.SOURCES)}


def test_source_densities_fail_on_an_unknown_instance():
    entries = plot()
    entries["onoise_q.xdut.xnothere.dev"] = 1.0
    with pytest.raises(NoiseCheckError, match="does not hold"):
        noise_check.source_densities(entries, instances())


def test_source_densities_fail_when_a_source_is_empty():
    table = instances()
    del table["xrtb"]
    entries = {name: value for name, value in plot().items() if "xrtb" not in name}
    with pytest.raises(NoiseCheckError, match="rtb"):
        noise_check.source_densities(entries, table)


def test_source_densities_fail_on_an_empty_plot():
    with pytest.raises(NoiseEngineError, match="no device entries"):
        noise_check.source_densities({"onoise_spectrum": 1.0}, instances())


def test_source_densities_fail_on_a_garbled_entry():
    entries = plot()
    entries["onoise_q.xdut.xta.dev"] = float("nan")
    with pytest.raises(NoiseCheckError, match="xta"):
        noise_check.source_densities(entries, instances())


# referral, tables and shapes

def test_referred_density_is_output_over_squared_transfer():
    found = noise_check.referred([4e-16, 9e-16], [2e3, 3e3j])
    assert np.allclose(found, [1e-22, 1e-22])


@pytest.mark.parametrize("density, transfer, match", [
    ([1e-16, 1e-16], [1e3, 0.0], "does not reach"),
    ([1e-16, -1e-16], [1e3, 1e3], "not negative"),
    ([1e-16, float("nan")], [1e3, 1e3], "finite"),
    ([1e-16], [1e3, 1e3], "one shape"),
])
def test_referred_density_fails_on_bad_input(density, transfer, match):
    with pytest.raises(NoiseCheckError, match=match):
        noise_check.referred(density, transfer)


def test_amplitude_table_runs_from_minus_one_to_one_with_flat_ends():
    theta = frozen.phases(4)
    density = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-22
    table = noise_check.amplitude_table(theta, density)
    x = [point[0] for point in table]
    amplitude = [point[1] for point in table]
    assert x[0] == -1.0 and x[-1] == 1.0 and np.all(np.diff(x) > 0)
    # the largest theta is the most negative x
    assert amplitude[1] == pytest.approx(math.sqrt(4e-22 / (2 * NOISE_STEP)))
    assert amplitude[-2] == pytest.approx(math.sqrt(1e-22 / (2 * NOISE_STEP)))
    assert amplitude[0] == amplitude[1] and amplitude[-1] == amplitude[-2]


@pytest.mark.parametrize("theta, density, match", [
    ([0.5, 1.0], [1.0, -1.0], "non-negative"),
    ([0.5, 1.0], [1.0, float("nan")], "non-negative"),
    ([1.0, 0.5], [1.0, 1.0], "rise"),
    ([0.0, 0.5], [1.0, 1.0], "rise"),
    ([0.5, math.pi], [1.0, 1.0], "rise"),
    ([0.5], [1.0], "two or more"),
])
def test_amplitude_table_fails_on_bad_input(theta, density, match):
    with pytest.raises(NoiseCheckError, match=match):
        noise_check.amplitude_table(theta, density)


def test_trnoise_shape_by_hand():
    assert noise_check.shape(0.0) == pytest.approx(1.0)
    assert noise_check.shape(1 / NOISE_STEP) == pytest.approx(0.0, abs=1e-12)
    assert noise_check.shape(0.5 / NOISE_STEP) == pytest.approx((2 / math.pi) ** 4)


def test_engine_density_weights_each_band_by_its_own_frequency():
    bands = {group: np.zeros((3, 2)) for group in noise_check.CHECKED_GROUPS}
    bands["pairs"][:] = [[1.0, 0.0], [2.0, 3.0], [0.0, 0.0]]
    bands["rt"][:] = [[0.0, 0.0], [0.0, 0.0], [5.0, 7.0]]
    f_lo, f_b = noise_check.LO_FREQUENCY, noise_check.BASEBAND
    shape = noise_check.shape
    expected = (shape(f_b) + 2 * shape(f_lo + f_b) + 3 * shape(f_lo - f_b) + 5 * shape(2 * f_lo + f_b)
                + 7 * shape(2 * f_lo - f_b))
    assert noise_check.engine_density(bands) == pytest.approx(expected)
    assert noise_check.engine_density(bands, step=0) == pytest.approx(18.0)


def test_engine_density_fails_on_a_missing_or_garbled_group():
    bands = {group: np.zeros((3, 2)) for group in noise_check.CHECKED_GROUPS}
    del bands["tails"]
    with pytest.raises(NoiseCheckError, match="tails"):
        noise_check.engine_density(bands)
    bands["tails"] = np.zeros((3, 3))
    with pytest.raises(NoiseCheckError, match="tails"):
        noise_check.engine_density(bands)


# the density estimate

def white(sigma, count, step=NOISE_STEP, seed=11):
    values = np.random.default_rng(seed).normal(scale=sigma, size=count)
    return np.arange(count) * step, values


def test_band_density_of_sampled_white_noise_is_two_sigma_squared_step():
    time, values = white(1e-3, 40 * noise_check.SEGMENT)
    time = time + 0.0
    found, bins = noise_check.band_density(time, values, settle=0.0, band=(1e6, 1e9))
    assert bins > 100
    assert found == pytest.approx(2 * 1e-6 * NOISE_STEP, rel=0.03)


def test_band_density_ignores_a_tone_outside_the_band():
    time, values = white(1e-3, 8 * noise_check.SEGMENT)
    quiet, _ = noise_check.band_density(time, values, settle=0.0)
    loud, _ = noise_check.band_density(time, values + 0.1 * np.sin(2 * math.pi * 2.4e9 * time), settle=0.0)
    assert loud == pytest.approx(quiet, rel=0.02)


def test_band_density_fails_on_a_short_or_garbled_record():
    time, values = white(1e-3, noise_check.SEGMENT)
    with pytest.raises(NoiseCheckError, match="one segment"):
        noise_check.band_density(time, values, settle=time[1])
    with pytest.raises(NoiseCheckError, match="length"):
        noise_check.band_density(time, values[:-1], settle=0.0)
    values[5] = np.nan
    with pytest.raises(measure.MeasureError, match="nan"):
        noise_check.band_density(time, values, settle=0.0)


@pytest.mark.parametrize("ratio_db, state", [(0.99, "within"), (1.01, "MISS"), (-0.99, "within"), (-1.01, "MISS")])
def test_verdict_just_inside_and_past_the_tolerance_both_ways(ratio_db, state):
    engine = 3e-16
    difference, found = noise_check.verdict(engine * 10 ** (ratio_db / 10), engine)
    assert found == state
    assert difference == pytest.approx(ratio_db)


@pytest.mark.parametrize("transient, engine", [(0.0, 1e-16), (1e-16, -1e-16), (float("nan"), 1e-16), (1e-16, "x")])
def test_verdict_fails_on_a_missing_density(transient, engine):
    with pytest.raises(NoiseCheckError, match="not a positive number"):
        noise_check.verdict(transient, engine)


# decks

def test_seeded_header_replaces_or_adds_the_seed(tmp_path):
    with_seed = tmp_path / "a.spice"
    with_seed.write_text("* typ\n.option seed=1 klu\n.temp 27\n")
    assert ".option seed=7 klu" in noise_check.seeded_header(with_seed, 7)
    without = tmp_path / "b.spice"
    without.write_text("* typ\n.temp 27\n")
    assert noise_check.seeded_header(without, 7).endswith(".option seed=7\n")


def test_transient_deck_follows_the_in_phase_lo_and_holds_every_source(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 27\n")
    tables = {name: [(-1.0, 1.0), (1.0, 2.0)] for name in noise_check.SOURCES}
    deck = noise_check.transient_deck(header, tmp_path / "cells.spice", 0.65, 0.11, tables, 3, 1e-6, 0.0)
    assert "v(xdut.loa) + v(xdut.lob) - 2 * v(xdut.vb)" in deck
    for name, (_, (plus, minus), _) in noise_check.SOURCES.items():
        assert f"vnz{name} nz{name} 0 dc 0 trnoise(0 " in deck
        assert f"b{name} {plus} {minus} i = pwl(v(nx), -1, 1, 1, 2) * v(nz{name})" in deck
    assert ".option seed=3" in deck
    assert "vrf rfs 0 dc 0 trnoise(0 " in deck


def test_transient_deck_puts_the_source_in_series_with_its_resistor(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 27\n")
    tables = {name: [(-1.0, 1.0), (1.0, 2.0)] for name in noise_check.SOURCES}
    deck = noise_check.transient_deck(header, tmp_path / "cells.spice", 0.65, 0.11, tables, 3, 1e-6, 0.0, 2.5e-4)
    assert f"vrf rfs 0 dc 0 trnoise(0.00025 {NOISE_STEP:.9g} 0 0)" in deck
    assert "rrf rfs rfa 50" in deck and "kbal lpri lsec 0.999" in deck
    assert deck.count("vrf ") == 1


def test_source_amplitude_by_hand():
    # 4kT R at 300.15 K and 50 ohm is 8.2858e-19 V^2/Hz, and trnoise gives 2 NA^2 NT
    amplitude = noise_check.source_amplitude(300.15)
    assert 2 * amplitude**2 * NOISE_STEP == pytest.approx(8.2858e-19, rel=1e-4)
    assert noise_check.source_amplitude(600.3) == pytest.approx(math.sqrt(2) * amplitude, rel=1e-12)


@pytest.mark.parametrize("text, kelvin", [("* typ\n.temp 27\n", 300.15), ("* a\n.TEMP -40\n.temp 125\n", 398.15)])
def test_header_temperature(tmp_path, text, kelvin):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert noise_check.header_temperature(header) == pytest.approx(kelvin)


@pytest.mark.parametrize("text", ["* typ\n", "* typ\n.temp warm\n", "* typ\n.temp -300\n"])
def test_header_temperature_fails_when_missing_or_garbled(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(noise_check.NoiseCheckError, match="temp"):
        noise_check.header_temperature(header)


def test_mean_and_error_of_the_seeds():
    mean, error = noise_check.mean_and_error([1.0, 3.0])
    assert mean == 2.0
    assert error == pytest.approx(10 * math.log10(1 + math.sqrt(2) / math.sqrt(2) / 2))
    with pytest.raises(noise_check.NoiseCheckError, match="two or more"):
        noise_check.mean_and_error([1.0])


def test_frozen_source_undoes_the_referral():
    source = np.ones((4, 2))
    referred = noise_check.frozen_source({"source": source}, {"signal_gain_db": 11.0, "static_gain_db": 12.0})
    assert np.allclose(referred["source"][2], 10 ** 0.1)
    assert np.allclose(np.delete(referred["source"], 2, axis=0), 1.0)


def test_missing_run_folder_fails(tmp_path, capsys):
    assert noise_check.main(["--run", str(tmp_path / "none")]) == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--seeds", "1"], ["--source-seeds", "1"]])
def test_too_few_seeds_fail(capsys, argv):
    assert noise_check.main(argv) == 1
    assert "two or more seeds" in capsys.readouterr().err


# the trnoise scale that the amplitudes assume, in ngspice

def test_trnoise_density_and_shape_in_ngspice(tmp_path):
    """trnoise read at the transient step: 2 NA^2 NT at low frequency, and linear between its points.

    Sampled at NT / 2, a linear interpolation gives every other sample as the mean of its two
    neighbours, so the sampled density at 1 / (2 NT) is a quarter of the density at dc; a hold
    would give a half. Linear interpolation is what gives the continuous sinc^4 shape.
    """
    step = noise_check.TIME_STEP
    stop = 4 * noise_check.SEGMENT * step
    (tmp_path / "t.sp").write_text("\n".join([
        "* trnoise scale", ".option seed=5", f"vnz nz 0 dc 0 trnoise(0.5 {NOISE_STEP:.9g} 0 0)", "rnz nz 0 1k",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.9g} {stop:.9g}",
        "linearize v(nz)", "wrdata out.txt v(nz)", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    waveform = measure.read_waveform(tmp_path / "out.txt")
    low, _ = noise_check.band_density(waveform.time, waveform.column("v(nz)"), settle=0.0, band=(1e6, 2e9))
    assert low == pytest.approx(2 * 0.25 * NOISE_STEP, rel=0.1)
    middle = 0.5 / NOISE_STEP
    high, _ = noise_check.band_density(waveform.time, waveform.column("v(nz)"), settle=0.0,
                                       band=(0.95 * middle, 1.05 * middle))
    assert noise_check.TIME_STEP == pytest.approx(NOISE_STEP / 2)
    assert high / low == pytest.approx(0.25, rel=0.15)


def test_a_run_of_other_views_is_refused_before_any_simulation(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "bhmix.spice").write_text("* cell\n")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "report.json").write_text('{"inputs": {"cells/bhmix.spice": "00"}}')
    monkeypatch.setattr(noise_check, "check", lambda *args: pytest.fail("simulated a run of other views"))
    assert noise_check.main(["--run", "run", "--doc", str(tmp_path / "doc.md")]) == 1
    assert "other files than the tree's: cells/bhmix.spice" in capsys.readouterr().err
    assert not (tmp_path / "doc.md").exists()
