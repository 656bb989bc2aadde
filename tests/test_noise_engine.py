import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from irismixsizer import frozen, noise, noise_engine, spice
from irismixsizer.noise_engine import NoiseEngineError
from irismixsizer.spice import SpiceError
from irismixsizer.theory import BOLTZMANN

CASES = Path(__file__).parent / "cases" / "noise"
KT = BOLTZMANN * 300.15


def samples(function, count=frozen.PHASES):
    return function(frozen.phases(count))


# folding by hand

def test_coefficients_of_a_cosine_series():
    envelope = samples(lambda theta: 1.5 + 3.0 * np.cos(2 * theta) - 0.4 * np.cos(6 * theta))
    found = noise_engine.coefficients(envelope)
    expected = np.zeros(frozen.PHASES)
    expected[[0, 2, 6]] = [1.5, 1.5, -0.2]
    assert np.allclose(found, expected, atol=1e-12)


@pytest.mark.parametrize("count, fails", [(3, True), (4, False)])
def test_coefficients_need_four_samples(count, fails):
    if fails:
        with pytest.raises(NoiseEngineError, match="four or more"):
            noise_engine.coefficients(np.ones(count))
    else:
        assert noise_engine.coefficients(np.ones(count))[0] == pytest.approx(1.0)


def test_unweighted_fold_is_the_mean_square():
    envelope = np.random.default_rng(5).normal(size=frozen.PHASES) + 2.0
    assert np.sum(noise_engine.fold(envelope)) == pytest.approx(np.mean(envelope**2), rel=1e-12)


def test_fold_matches_the_quadrature_of_the_paper_model():
    alpha, scale = 1.93, 2 * 0.025865
    envelope = samples(lambda theta: noise.paper_shot_envelope(alpha * scale * np.cos(theta), 1.5e-3))
    folded = noise.folding_sum(lambda x: noise.paper_shot_envelope(x * scale, 1.5e-3), alpha)[0]
    assert np.sum(noise_engine.fold(envelope)) == pytest.approx(folded, rel=1e-4)


def source_bands(g0, g2, baseband=1.0, resistance=50.0):
    envelope = samples(lambda theta: (g0 + g2 * np.cos(2 * theta)) * baseband * math.sqrt(4 * KT * resistance))
    count = frozen.PHASES
    upper, lower = noise_engine.band_weights(np.ones((count, count)), np.ones((count, count)),
                                             np.full(count, baseband))
    upper[0] = 1
    return noise_engine.fold(envelope, upper, lower)


def test_dsb_and_ssb_of_a_pure_second_harmonic_gain():
    # the source's noise reaches the output only through its two signal sidebands
    found = noise_engine.figures({"source": source_bands(0.0, 4.0)})
    assert found["nf_dsb_db"] == pytest.approx(0.0, abs=1e-9)
    assert found["nf_ssb_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_dsb_of_a_gain_with_a_mean_and_an_added_resistor():
    # gain g0 + g2 cos 2θ, a resistor rn in series with the source, and a network that passes 0.1 at f_b
    g0, g2, transfer, resistance = 1.0, 4.0, 0.1, 30.0
    bands = {"source": source_bands(g0, g2, transfer),
             "bias": noise_engine.fold(samples(lambda theta: (g0 + g2 * np.cos(2 * theta))
                                               * math.sqrt(4 * KT * resistance)))}
    signal = 2 * (g2 / 2) ** 2
    total = (transfer * g0) ** 2 + signal + resistance / 50 * (g0**2 + g2**2 / 2)
    found = noise_engine.figures(bands)
    assert found["nf_dsb_db"] == pytest.approx(10 * math.log10(total / signal), abs=1e-9)
    assert found["share_bias_pct"] == pytest.approx(100 * resistance / 50 * (g0**2 + g2**2 / 2) / total, rel=1e-9)


def test_weights_reach_each_band_on_its_own():
    count = frozen.PHASES
    upper = np.ones((count, count))
    lower = np.ones((count, count))
    upper[2], lower[2] = 3.0, 0.5
    envelope = samples(lambda theta: 2.0 * np.cos(2 * theta))
    bands = noise_engine.fold(envelope, upper, lower)
    assert bands[2] == pytest.approx([9.0, 0.25])
    assert np.sum(bands) == pytest.approx(9.25)


def test_signed_envelope_takes_the_phase_of_the_path():
    found = noise_engine.signed_envelope([4.0, 9.0, 0.0, 1.0], [-2.0, 1j, 0.0, 3.0])
    assert np.allclose(found, [-2.0, 3j, 0.0, 1.0])


@pytest.mark.parametrize("density", [[-1.0, 1.0, 1.0, 1.0], [float("nan"), 1.0, 1.0, 1.0], [1.0, 1.0, 1.0]])
def test_signed_envelope_rejects_bad_densities(density):
    with pytest.raises(NoiseEngineError):
        noise_engine.signed_envelope(density, [1.0, 1.0, 1.0, 1.0])


def test_band_weights_need_a_path_at_baseband():
    with pytest.raises(NoiseEngineError, match="baseband"):
        noise_engine.band_weights(np.ones((4, 4)), np.ones((4, 4)), [1.0, 0.0, 1.0, 1.0])


@pytest.mark.parametrize("signal", [0.0, -1e-30])
def test_figures_need_the_source_in_its_signal_sidebands(signal):
    bands = np.zeros((frozen.PHASES, 2))
    bands[2, 0] = signal
    with pytest.raises(NoiseEngineError, match="signal sidebands"):
        noise_engine.figures({"source": bands})


def test_figures_need_the_source_group():
    with pytest.raises(NoiseEngineError, match="no source"):
        noise_engine.figures({"bias": np.ones((4, 2))})


# grouping

def test_device_totals_drop_the_parts():
    entries = {"q.xdut.x1.qnpn13g2": 3.0, "q.xdut.x1.qnpn13g2_ic": 2.0, "q.xdut.x1.qnpn13g2_rb": 1.0,
               "n.xdut.x2.nsg13_lv_nmos": 1.0, "n.xdut.x2.nsg13_lv_nmos_idid": 1.0, "rrf": 0.5, "rrf_thermal": 0.5}
    assert noise_engine.device_totals(entries) == {"q.xdut.x1.qnpn13g2": 3.0, "n.xdut.x2.nsg13_lv_nmos": 1.0,
                                                   "rrf": 0.5}


def test_cell_lines_and_classes_of_the_extracted_names(tmp_path):
    cell = tmp_path / "cells.spice"
    cell.write_text(".subckt bhmix VDD VSS LO RFP RFN OUTP OUTN\n"
                    "X1 OUTP loa ea VSS npn13g2 nx=1\nX2 VDD vb er VSS npn13g2 nx=1\n"
                    "X3 sbp nbl OUTP VDD sg13_lv_pmos w=40u\n+ l=0.3u\nX4 ea ntail da VSS sg13_lv_nmos w=40u l=0.25u\n"
                    "X5 vb loa VSS rppd l=1u w=13u b=0\nX6 RFN vb VSS rppd l=3.9u w=0.5u\nX7 OUTN VDD VSS rppd\n"
                    "X8 VDD sbn VSS rppd\nX9 VSS da VSS rppd\nX10 ns2 VSS VSS rppd\nR1 outp outp__3 2.5\n"
                    "R2 loa__1 vb 25\nX11 loa LO cap_cmim l=58u w=58u\n.ends bhmix\n")
    instances = noise_engine.cell_lines(cell)
    assert instances["x3"] == ("sg13_lv_pmos", ["sbp", "nbl", "outp", "vdd"])
    classes = {name: noise_engine.classify(*value) for name, value in instances.items()}
    assert classes == {"x1": "pairs", "x2": "bias", "x3": "bleeders", "x4": "tails", "x5": "rt", "x6": "rf_bias",
                       "x7": "loads", "x8": "bleeders", "x9": "tails", "x10": "bias", "r1": "wiring", "r2": "rt",
                       "x11": "bias"}


def test_cell_lines_need_the_cell(tmp_path):
    cell = tmp_path / "cells.spice"
    cell.write_text(".subckt other a b\nr1 a b 1\n.ends\n")
    with pytest.raises(NoiseEngineError, match="no subcircuit bhmix"):
        noise_engine.cell_lines(cell)


def plot(**values):
    entries = {f"onoise_{name}": value for name, value in values.items()}
    entries["onoise_spectrum"] = math.sqrt(sum(value**2 for value in values.values()))
    return entries


INSTANCES = {"x5": ("rppd", ["vb", "loa", "vss"]), "x1": ("npn13g2", ["outp", "loa", "ea", "vss"])}


def test_group_densities_add_squares():
    groups = noise_engine.group_densities(plot(**{"r.xdut.x5.nr1": 3.0, "q.xdut.x1.qnpn13g2": 4.0, "rrf": 1.0}),
                                          INSTANCES)
    assert (groups["rt"], groups["pairs"], groups["source"]) == (9.0, 16.0, 1.0)
    assert sum(groups.values()) == pytest.approx(26.0)


@pytest.mark.parametrize("scale, fails", [(1 + 2e-6, True), (1 + 5e-7, False)])
def test_group_densities_hold_the_plot_total(scale, fails):
    entries = plot(**{"r.xdut.x5.nr1": 3.0})
    entries["onoise_spectrum"] *= math.sqrt(scale)
    if fails:
        with pytest.raises(NoiseEngineError, match="add up"):
            noise_engine.group_densities(entries, INSTANCES)
    else:
        assert noise_engine.group_densities(entries, INSTANCES)["rt"] == 9.0


@pytest.mark.parametrize("entries, message", [
    (plot(**{"rextra": 1.0}), "unknown bench element"),
    (plot(**{"r.xdut.x99.nr1": 1.0}), "does not hold"),
    (plot(**{"r.xother.x5": 1.0}), "cannot place"),
    ({"onoise_spectrum": 1.0}, "no device entries"),
    ({"onoise_rrf": 1.0}, "add up"),
])
def test_group_densities_reject_what_they_cannot_place(entries, message):
    with pytest.raises(NoiseEngineError, match=message):
        noise_engine.group_densities(entries, INSTANCES)


# raw files

RAW = """Title: test
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tv(port)\tvoltage
Values:
 0\t1.0e+07,0.0
\t2.5e+00,-1.0e+00

 1\t1.2e+09,0.0
\t{last}
"""


def test_read_raw_reads_complex_vectors(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW.format(last="1.0e-01,2.0e-01"))
    table = spice.read_raw(path)
    assert np.allclose(table["v(port)"], [2.5 - 1j, 0.1 + 0.2j])
    assert np.allclose(spice.vectors(path, 2, ("port",))["port"], [2.5 - 1j, 0.1 + 0.2j])


@pytest.mark.parametrize("last, message", [("1.0e-01,two", "cannot be read"), ("nan,0.0", "not a finite"),
                                           ("", "cannot be read"), ("1.0,2.0 3.0", "cannot be read")])
def test_read_raw_rejects_garbled_values(tmp_path, last, message):
    path = tmp_path / "a.raw"
    path.write_text(RAW.format(last=last))
    with pytest.raises(SpiceError, match=message):
        spice.read_raw(path)


def test_read_raw_rejects_a_missing_or_headless_file(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        spice.read_raw(tmp_path / "none.raw")
    (tmp_path / "b.raw").write_text("Values:\n 0\t1.0\n")
    with pytest.raises(SpiceError, match="header"):
        spice.read_raw(tmp_path / "b.raw")


def test_read_raw_keeps_the_last_of_two_entries_of_one_name(tmp_path):
    # the kit's PSP model writes two flicker entries of each MOS under one name
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\n"
                    "No. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_m_flicker\tvoltage-density\n"
                    "\t2\tonoise_m_flicker\tvoltage-density\nValues:\n 0\t1.0e+07\n\t2.5e+00\n\t3.0e+00\n")
    assert spice.read_raw(path)["onoise_m_flicker"][0] == 3.0


def test_read_raw_rejects_a_cut_binary_file(tmp_path):
    text = RAW.format(last="1.0e-01,2.0e-01")
    head = text[:text.index("Values:")].replace("Values:", "")
    values = np.array([1e7, 0.0, 2.5, -1.0, 1.2e9, 0.0, 0.1, 0.2])
    path = tmp_path / "a.raw"
    path.write_bytes(head.encode() + b"Binary:\n" + values.tobytes())
    assert np.allclose(spice.read_raw(path)["v(port)"], [2.5 - 1j, 0.1 + 0.2j])
    path.write_bytes(head.encode() + b"Binary:\n" + values.tobytes()[:-8])
    with pytest.raises(SpiceError, match="cannot be read"):
        spice.read_raw(path)


def test_vectors_need_every_point(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW.format(last="1.0e-01,2.0e-01"))
    with pytest.raises(SpiceError, match="no vector port of 3"):
        spice.vectors(path, 3, ("port",))


# command

def test_bench_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert noise_engine.main(["bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "ideal_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_engine.main(["bench"]) == 1


def test_unknown_command_fails():
    assert noise_engine.main(["nothing"]) == 2


def paper(*arguments):
    done = subprocess.run([sys.executable, "-m", "irismixsizer.noise_engine", "paper", *arguments],
                          cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True)
    assert "Traceback" not in done.stderr
    return done


@pytest.mark.parametrize("arguments, named", [
    (["--lo-peak-mv", "0"], "--lo-peak-mv: '0'"),
    (["--lo-peak-mv", "-100"], "--lo-peak-mv: '-100'"),
    (["--lo-peak-mv", "nan"], "--lo-peak-mv: 'nan'"),
    (["--lo-peak-mv", "inf"], "--lo-peak-mv: 'inf'"),
    (["--lo-peak-mv", "high"], "--lo-peak-mv: 'high'"),
    (["--lo-peak-mv", "100", "--current-ma", "0"], "--current-ma: '0'"),
    (["--lo-peak-mv", "100", "--units", "0"], "--units: '0'"),
    (["--lo-peak-mv", "100", "--units", "2.5"], "--units: '2.5'"),
    ([], "--lo-peak-mv"),
])
def test_paper_refuses_a_bad_argument_in_one_line(arguments, named):
    done = paper(*arguments)
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and named in lines[0], done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("arguments, message", [
    (["--lo-peak-mv", "1e308"], "outside 0.01 to 50, the range of alpha"),
    (["--lo-peak-mv", "2590"], "lo_amplitude = 2.59 V is alpha = 50.07"),
    (["--lo-peak-mv", "0.51"], "lo_amplitude = 0.00051 V is alpha = 0.009859"),
    (["--lo-peak-mv", "100", "--current-ma", "1e300"], "overflows at --lo-peak-mv 100 and --current-ma 1e+300"),
])
def test_paper_reports_a_model_failure_in_one_line(arguments, message):
    done = paper(*arguments)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], done.stderr


@pytest.mark.parametrize("lo_peak_mv", ["0.52", "2586"])
def test_paper_runs_at_the_ends_of_the_alpha_range(lo_peak_mv):
    done = paper("--lo-peak-mv", lo_peak_mv, "--current-ma", "1e-3", "--units", "1")
    assert done.returncode == 0, done.stderr
    assert "nf_dsb_db = " in done.stdout


def test_bench_refuses_a_bad_phase_count_in_one_line(capsys):
    assert noise_engine.main(["bench", "--phases", "0"]) == 2
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and "--phases: '0'" in err


# ideal linear time-varying cell through ngspice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SpiceError, match="not on the path"):
        spice.run(tmp_path, "a.sp", "* a\n.end\n")


@needs_ngspice
def test_a_failed_run_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(tmp_path, "a.sp", "* a\nr1 a 0 1k\n.control\nnoise v(b) vnone lin 1 1e7 1e7\n"
                                                 ".endc\n.end\n")


POLE = 1e-3 / (2 * math.pi * 33.6e-15)


def pole(frequency):
    """Squared transfer of the pole at the pair inputs of ideal_cell_pole.spice."""
    return 1 / (1 + (frequency / POLE) ** 2)


def ideal_expected(lo_peak, passed=lambda frequency: 1.0):
    """Output noise of each group of the ideal cell by hand, with the quadrature route for the gain's harmonics.

    passed(f) is the squared transfer from the pins to the pairs at f, for the source and the RF
    bias resistors. Also returns the source's part in each signal sideband as (frequency, part).
    """
    current, width, load, across, capacitance = 0.75e-3, 0.05173, 500.0, 20e3, 1e-12
    source, bias, turns = 50.0, 2e3, 0.999
    inductance = 10e-9

    def admittance(frequency):
        return 1 / load + 2j * math.pi * frequency * capacitance + 2 / across

    def balun(frequency):
        omega = 2 * math.pi * frequency
        mutual = turns * inductance
        secondary = 1j * omega * inductance + (omega * mutual) ** 2 / (source + 1j * omega * inductance)
        pins = 2 * bias
        transfer = 1j * omega * mutual * pins / ((source + 1j * omega * inductance) * (1j * omega * inductance + pins)
                                                 + (omega * mutual) ** 2)
        return abs(transfer), abs(1 / (1 / bias + 2 / secondary))

    alpha = lo_peak / width
    slope = lambda x: current / width / np.cosh(x) ** 2
    harmonics = noise.fourier_coefficients(slope, alpha, frozen.PHASES)
    scale = abs(2 / admittance(1e7))
    bands = []
    for harmonic, value in enumerate(harmonics):
        edges = [harmonic * 1.2e9 + 1e7] + ([harmonic * 1.2e9 - 1e7] if harmonic else [])
        bands.append([(value * scale) ** 2, [(edge, *balun(edge)) for edge in edges]])
    groups = {
        "source": sum(weight * sum(t**2 * passed(f) for f, t, _ in edges) for weight, edges in bands) * 4 * KT * source,
        "rf_bias": 2 * 4 * KT / bias * sum(weight * sum(z**2 * passed(f) for f, _, z in edges) for weight, edges in bands),
        "rt": 2 * 4 * KT * 25 * scale**2 * noise.mean_square(slope, alpha),
        "loads": 2 * 4 * KT / load / abs(admittance(1e7)) ** 2,
        "bench_load": 4 * 4 * KT / across / abs(admittance(1e7)) ** 2,
    }
    sidebands = [(f, bands[2][0] * t**2 * 4 * KT * source) for f, t, _ in bands[2][1]]
    return groups, sidebands


@needs_ngspice
def test_ideal_cell_matches_the_hand_result(tmp_path):
    lo_peak = 0.1
    result, bands = noise_engine.analyse(tmp_path, CASES / "ideal_header.spice", CASES / "ideal_cell.spice", 0.65,
                                         0.002, lo_peak=lo_peak)
    groups, sidebands = ideal_expected(lo_peak)
    total = sum(groups.values())
    signal = sum(part for _, part in sidebands)
    for name, value in groups.items():
        if name != "source":
            assert np.sum(bands[name]) == pytest.approx(value, rel=2e-3), name

    # the source's signal sidebands are referred to the transient, which the ideal cell, with no pole at
    # 2.41 GHz, must give as the static gain; linearize read the tone 0.3% low here, 0.6% in power
    ratio = 10 ** ((result["signal_gain_db"] - result["static_gain_db"]) / 10)
    assert ratio == pytest.approx(1.0, abs=0.001)
    assert np.sum(bands["source"][2]) == pytest.approx(signal * ratio, rel=2e-3)
    assert np.sum(np.delete(bands["source"], 2, axis=0)) == pytest.approx(groups["source"] - signal, rel=2e-3)
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10((total + signal * (ratio - 1)) / (signal * ratio)),
                                                abs=0.01)
    assert result["nf_ssb_db"] - result["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-9)

    # the static drive holds LOA through 1 H, so RT keeps its share
    assert result["share_rt_pct"] == pytest.approx(100 * groups["rt"] / total, rel=5e-3)
    assert result["share_rt_pct"] > 40


@needs_ngspice
def test_a_pole_at_the_pair_inputs_moves_the_denominator(tmp_path):
    lo_peak = 0.1
    result, _ = noise_engine.analyse(tmp_path, CASES / "ideal_header.spice", CASES / "ideal_cell_pole.spice", 0.65,
                                     0.002, lo_peak=lo_peak)
    groups, sidebands = ideal_expected(lo_peak)
    signal = sum(part for _, part in sidebands)
    passed = sum(part * pole(frequency) for frequency, part in sidebands)
    assert 10 * math.log10(pole(2.41e9)) == pytest.approx(-1.0, abs=0.01)
    assert result["signal_gain_db"] - result["static_gain_db"] == pytest.approx(10 * math.log10(pole(2.41e9)),
                                                                                abs=0.05)

    # the source's signal sidebands pass the pole; its other bands stay as the frozen runs see them
    expected = 10 * math.log10((sum(groups.values()) - signal + passed) / passed)
    assert result["nf_dsb_db"] == pytest.approx(expected, abs=0.03)

    # a denominator taken at 10 MHz reads low by most of the pole's loss
    frozen_denominator = 10 * math.log10(sum(groups.values()) / signal)
    assert expected - frozen_denominator > 0.7

    # with every band of the source and the RF bias resistors through the pole, the NF is a little lower
    true_groups, true_sidebands = ideal_expected(lo_peak, pole)
    true = 10 * math.log10(sum(true_groups.values()) / sum(part * pole(f) for f, part in true_sidebands))
    assert 0 < result["nf_dsb_db"] - true < 0.15


@needs_ngspice
def test_a_cell_without_lo_at_its_bases_fails(tmp_path):
    with pytest.raises(NoiseEngineError, match="LO reaches the bases"):
        noise_engine.analyse(tmp_path, CASES / "ideal_header.spice", CASES / "ideal_cell.spice", 0.65, 0.002)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf"), True, "1"])
def test_refer_rejects_a_bad_ratio(ratio):
    with pytest.raises(NoiseEngineError, match="ratio"):
        noise_engine.refer({"source": np.ones((4, 2))}, ratio)


def test_refer_scales_only_the_signal_sidebands():
    source = np.arange(8.0).reshape(4, 2) + 1
    found = noise_engine.refer({"source": source, "pairs": np.ones((4, 2))}, 0.5)
    assert np.allclose(found["source"][2], source[2] / 4)
    assert np.allclose(np.delete(found["source"], 2, axis=0), np.delete(source, 2, axis=0))
    assert np.allclose(found["pairs"], 1.0)
    assert np.allclose(source, np.arange(8.0).reshape(4, 2) + 1)


@pytest.mark.parametrize("bands", [{"pairs": np.ones((4, 2))}, {"source": np.ones((2, 2))},
                                   {"source": np.ones((4, 3))}])
def test_refer_needs_the_source_bands(bands):
    with pytest.raises(NoiseEngineError):
        noise_engine.refer(bands, 0.9)


BENCH_LINES = "[bench]\nlo_amplitude_v = 0.70\nrf_amplitude_v = 0.002\n"


@pytest.mark.parametrize("text, message", [
    ("[bench]\nlo_amplitude_v = 0.65\n", "bench.rf_amplitude_v is missing"),
    ("[bench]\nlo_amplitude_v = 0.65\nrf_amplitude_v = 0\n", "positive"),
    ("[bench]\nlo_amplitude_v = 'high'\nrf_amplitude_v = 0.002\n", "bench.lo_amplitude_v = 'high' is not a number"),
    ("[bench\n", "not valid TOML"),
    ("[bench]\nlo_amplitude_v = 65.0\nrf_amplitude_v = 0.002\n", "bench.lo_amplitude_v = 65.0 is outside"),
])
def test_bench_levels_reject_missing_and_garbled_values(tmp_path, text, message):
    design = (Path(noise_engine.SIZES)).read_text()
    assert design.count(BENCH_LINES) == 1
    path = tmp_path / "sizes.toml"
    path.write_text(design.replace(BENCH_LINES, text))
    with pytest.raises(NoiseEngineError, match=message):
        noise_engine.bench_levels(path)


def test_bench_levels_read_the_sizes_file():
    assert noise_engine.bench_levels() == (0.70, 0.002)


def test_spread_deals_the_items_in_turn_and_keeps_their_order():
    found = noise_engine.spread("abcdefg", lambda worker, item: (worker, item), workers=3)
    assert found == [(index % 3, item) for index, item in enumerate("abcdefg")]
