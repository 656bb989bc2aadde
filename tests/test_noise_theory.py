import math

import numpy as np
import pytest

from irismixsizer import noise, theory

Q = theory.CHARGE
ROOM = noise.ROOM
SCALE = 2 * theory.thermal_voltage(ROOM)


def shot(x):
    return noise.paper_shot_envelope(x * SCALE, 2e-3)


def base_resistance(x):
    return noise.paper_base_resistance_envelope(x * SCALE, 2e-3, 50.0)


def tail(x):
    return noise.paper_tail_envelope(x * SCALE, 1e-22)


# envelopes against hand values

def test_shot_envelope_at_the_crossing_is_full_shot_noise():
    # equation (26) at v_LO = 0 is q I_Q (2 + 4 beta + 2 beta^2) / (1 + beta)^2 = 2 q I_Q for every beta
    for gain in (1.0, 100.0, 1e4):
        assert noise.paper_shot_envelope(0.0, 1e-3, gain) ** 2 == pytest.approx(2 * Q * 1e-3, rel=1e-12)


def test_shot_envelope_far_from_the_crossing():
    assert noise.paper_shot_envelope(1.0, 1e-3, 100.0) ** 2 == pytest.approx(2 * Q * 1e-3 / 101**2, rel=1e-9)
    assert noise.paper_shot_envelope(30.0, 1e-3, 100.0) ** 2 == pytest.approx(2 * Q * 1e-3 / 101**2, rel=1e-12)


def test_shot_envelope_tends_to_equation_27():
    v = np.linspace(-0.1, 0.1, 9)
    assert noise.paper_shot_envelope(v, 1e-3, 1e7) == pytest.approx(noise.paper_shot_envelope_ideal(v, 1e-3), rel=1e-6)


def test_base_resistance_envelope_at_the_crossing():
    # 4kT 2 r_b g_m^2 with g_m = I_Q / 2 V_T
    expected = 4 * theory.BOLTZMANN * ROOM * 2 * 50.0 * (2e-3 / SCALE) ** 2
    assert noise.paper_base_resistance_envelope(0.0, 2e-3, 50.0) ** 2 == pytest.approx(expected, rel=1e-12)


def test_tail_envelope_is_signed():
    assert noise.paper_tail_envelope(0.2, 4e-22) == pytest.approx(2e-11 * math.tanh(0.2 / SCALE), rel=1e-12)
    assert noise.paper_tail_envelope(-0.2, 4e-22) == pytest.approx(-noise.paper_tail_envelope(0.2, 4e-22))


# folding sum

@pytest.mark.parametrize("envelope", [shot, base_resistance, tail])
@pytest.mark.parametrize("amplitude", [0.01, 0.05, 0.15, 1.0])
def test_full_folding_sum_is_the_mean_square(envelope, amplitude):
    full, _ = noise.folding_sum(envelope, amplitude / SCALE, tolerance=1e-15)
    assert full == pytest.approx(noise.mean_square(envelope, amplitude / SCALE), rel=1e-10)


@pytest.mark.parametrize("envelope", [shot, base_resistance])
@pytest.mark.parametrize("amplitude", [0.05, 0.15, 1.0])
def test_section_rule_stops_close_to_the_full_sum(envelope, amplitude):
    truncated, last = noise.folding_sum(envelope, amplitude / SCALE)
    full, full_last = noise.folding_sum(envelope, amplitude / SCALE, tolerance=1e-15)
    assert last < full_last
    assert 0 <= (full - truncated) / full < 1e-4


def test_envelope_with_two_fourier_terms():
    # a = 1 + x^2 at x = alpha cos theta has c0 = 1 + alpha^2/2 and c2 = c-2 = alpha^2/4
    alpha = 1.3
    coefficients = noise.fourier_coefficients(lambda x: 1 + x**2, alpha, 6)
    assert coefficients == pytest.approx([1 + alpha**2 / 2, 0, alpha**2 / 4, 0, 0, 0], abs=1e-14)
    total, last = noise.folding_sum(lambda x: 1 + x**2, alpha)
    assert total == pytest.approx((1 + alpha**2 / 2) ** 2 + 2 * (alpha**2 / 4) ** 2, rel=1e-14)
    assert last == 4


def test_odd_envelope_folds_through_odd_harmonics():
    # tanh(alpha cos) has only odd harmonics, so the rule must not stop at n = 2
    total, last = noise.folding_sum(np.tanh, 3.0)
    assert last > 4
    assert total == pytest.approx(noise.mean_square(np.tanh, 3.0), rel=1e-4)


@pytest.mark.parametrize("current, resistance", [(0.1e-3, 50.0), (2e-3, 50.0), (2e-3, 3.4)])
def test_universal_curves_scale_to_the_direct_sum(current, resistance):
    amplitude = 0.15
    result = noise.paper_output_noise(amplitude, current, resistance)
    direct_shot = noise.folding_sum(lambda x: noise.paper_shot_envelope(x * SCALE, current), amplitude / SCALE)
    direct_thermal = noise.folding_sum(
        lambda x: noise.paper_base_resistance_envelope(x * SCALE, current, resistance), amplitude / SCALE)
    assert (result["shot"], result["shot_harmonics"]) == (pytest.approx(direct_shot[0], rel=1e-12), direct_shot[1])
    assert result["base_resistance"] == pytest.approx(direct_thermal[0], rel=1e-12)
    assert result["base_resistance_harmonics"] == direct_thermal[1]


def test_zero_envelope_folds_to_zero():
    assert noise.folding_sum(lambda x: 0 * x, 1.0) == (0.0, 2)


def test_unbounded_envelope_fails():
    with np.errstate(divide="ignore", invalid="ignore"), pytest.raises(noise.NoiseError, match="not finite"):
        noise.folding_sum(lambda x: 1 / (x - x), 1.0)


# V_neq and NF

def test_equivalent_input_noise_of_equation_32():
    amplitude, current, density = 0.1, 2e-3, 1e-21
    eta = theory.conversion_gain(amplitude / SCALE)
    expected = (SCALE / (eta * current)) ** 2 * density
    assert noise.paper_equivalent_input_noise(density, amplitude, current) == pytest.approx(expected, rel=1e-12)


def test_one_sideband_and_dsb_figures_by_hand():
    amplitude, current, source = 0.1, 2e-3, 50.0
    thermal = 4 * theory.BOLTZMANN * ROOM * source
    gain = abs(theory.conversion_gain(amplitude / SCALE)) * current / SCALE
    added = 999 * 2 * gain**2 * thermal
    assert noise.nf_dsb(added, amplitude, current, source, source_bands="signal") == pytest.approx(30.0, abs=1e-9)
    equivalent = noise.paper_equivalent_input_noise(added, amplitude, current)
    assert noise.nf_one_sideband(equivalent, source) == pytest.approx(10 * math.log10(1999), abs=1e-9)
    assert noise.nf_dsb(added, amplitude, current, source) > 30.0


def test_source_folding_through_every_band():
    amplitude, current = 0.15, 2e-3
    gain = abs(theory.conversion_gain(amplitude / SCALE)) * current / SCALE
    folded = noise.mean_square(lambda x: current / SCALE / np.cosh(x) ** 2, amplitude / SCALE)
    expected = 10 * math.log10(folded / (2 * gain**2))
    assert noise.nf_dsb(0.0, amplitude, current) == pytest.approx(expected, abs=1e-4)


def test_noise_figure_has_its_least_near_150_mv():
    amplitude, figure = noise.paper_least_nf(2e-3, 50.0)
    assert abs(amplitude - 0.15) < 0.02
    assert noise.paper_noise_figure(0.05, 2e-3, 50.0)["nf_one_sideband"] > figure + 3
    assert noise.paper_noise_figure(0.6, 2e-3, 50.0)["nf_one_sideband"] > figure + 3


def test_base_resistance_dominates_at_2_ma():
    result = noise.paper_noise_figure(0.15, 2e-3, 50.0)
    assert result["base_resistance"] > result["shot"]
    assert result["total"] == pytest.approx(result["base_resistance"] + result["shot"])


def test_tail_noise_adds_when_asked():
    without = noise.paper_noise_figure(0.15, 2e-3, 50.0)
    with_tail = noise.paper_noise_figure(0.15, 2e-3, 50.0, tail_density=1e-22)
    assert with_tail["tail"] > 0
    assert with_tail["nf_one_sideband"] > without["nf_one_sideband"]


@pytest.mark.parametrize("low, high", [(0.03, 0.08), (0.3, 0.8)])
def test_least_nf_at_an_edge_fails(low, high):
    with pytest.raises(noise.NoiseError, match="least NF lies at the edge"):
        noise.paper_least_nf(2e-3, 50.0, low, high)


# garbled inputs

@pytest.mark.parametrize("call, name", [
    (lambda: noise.paper_shot_envelope(0.1, -1e-3), "quiescent_current"),
    (lambda: noise.paper_shot_envelope(0.1, 1e-3, math.nan), "current_gain"),
    (lambda: noise.paper_base_resistance_envelope(0.1, 1e-3, "50"), "base_resistance"),
    (lambda: noise.paper_tail_envelope(0.1, -1.0), "tail_density"),
    (lambda: noise.paper_noise_figure(math.nan, 2e-3, 50.0), "lo_amplitude"),
    (lambda: noise.paper_noise_figure(-0.1, 2e-3, 50.0), "lo_amplitude"),
    (lambda: noise.paper_noise_figure(0.1, 2e-3, None), "base_resistance"),
    (lambda: noise.nf_one_sideband(-1e-18), "equivalent_noise"),
    (lambda: noise.nf_dsb(1e-21, 0.1, 2e-3, source_bands="upper"), "source_bands"),
    (lambda: noise.folding_sum(np.tanh, 1.0, tolerance="1e-5"), "tolerance"),
    (lambda: noise.fourier_coefficients(np.tanh, 1.0, 2.5), "count"),
    (lambda: noise.paper_least_nf(2e-3, 50.0, 0.5, 0.05), "high"),
])
def test_bad_input_fails(call, name):
    with pytest.raises(noise.NoiseError, match=name):
        call()


# ranges

LOW, HIGH = theory.ALPHA_RANGE
LOWEST, HIGHEST = LOW * SCALE, HIGH * SCALE

AMPLITUDE_FUNCTIONS = {
    "paper_noise_figure": lambda amplitude: noise.paper_noise_figure(amplitude, 2e-3, 50.0)["nf_one_sideband"],
    "paper_output_noise": lambda amplitude: noise.paper_output_noise(amplitude, 2e-3, 50.0, tail_density=1e-22)["total"],
    "conversion_transconductance": lambda amplitude: noise.conversion_transconductance(amplitude, 2e-3),
    "paper_equivalent_input_noise": lambda amplitude: noise.paper_equivalent_input_noise(1e-22, amplitude, 2e-3),
    "nf_dsb": lambda amplitude: noise.nf_dsb(1e-22, amplitude, 2e-3),
    "paper_universal_shot": lambda amplitude: noise.paper_universal_shot(amplitude, 100.0, ROOM, 1e-5)[0],
    "paper_universal_base_resistance": lambda amplitude: noise.paper_universal_base_resistance(amplitude, ROOM, 1e-5)[0],
    "universal_transconductance": lambda amplitude: noise.universal_transconductance(amplitude, ROOM, 1e-5),
}

ALPHA_FUNCTIONS = {
    "folding_sum": lambda alpha: noise.folding_sum(shot, alpha)[0],
    "fourier_coefficients": lambda alpha: noise.fourier_coefficients(shot, alpha, 4)[0],
    "mean_square": lambda alpha: noise.mean_square(shot, alpha),
}


def test_amplitude_range_in_volts():
    assert LOWEST == pytest.approx(0.517e-3, rel=1e-3)
    assert HIGHEST == pytest.approx(2.587, rel=1e-3)


@pytest.mark.parametrize("name", AMPLITUDE_FUNCTIONS)
@pytest.mark.parametrize("amplitude", [LOWEST * (1 + 1e-9), HIGHEST * (1 - 1e-9)])
def test_lo_amplitude_just_inside_the_range(name, amplitude):
    assert math.isfinite(AMPLITUDE_FUNCTIONS[name](amplitude))


@pytest.mark.parametrize("name", AMPLITUDE_FUNCTIONS)
@pytest.mark.parametrize("amplitude", [LOWEST * (1 - 1e-9), HIGHEST * (1 + 1e-9), 100.0])
def test_lo_amplitude_just_past_the_range_fails(name, amplitude):
    with pytest.raises(noise.NoiseError, match=rf"lo_amplitude = {amplitude!r} V is alpha = .* at 300.15 K, "
                                               r"outside 0.01 to 50, the range of alpha \(0.517 mV to 2.59 V\)"):
        AMPLITUDE_FUNCTIONS[name](amplitude)


@pytest.mark.parametrize("name", AMPLITUDE_FUNCTIONS)
@pytest.mark.parametrize("amplitude, message", [(math.inf, "not finite"), (math.nan, "not finite"),
                                                ("0.1", "not a number")])
def test_garbled_lo_amplitude_fails(name, amplitude, message):
    with pytest.raises(noise.NoiseError, match=f"lo_amplitude = .* {message}"):
        AMPLITUDE_FUNCTIONS[name](amplitude)


def test_lo_amplitude_range_follows_the_temperature():
    cold = 250.0
    top = HIGH * 2 * theory.thermal_voltage(cold)
    assert math.isfinite(noise.conversion_transconductance(top * (1 - 1e-9), 2e-3, cold))
    with pytest.raises(noise.NoiseError, match="at 250 K"):
        noise.conversion_transconductance(top * (1 + 1e-9), 2e-3, cold)


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha", [LOW, HIGH])
def test_alpha_just_inside_the_range(name, alpha):
    assert math.isfinite(ALPHA_FUNCTIONS[name](alpha))


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha", [LOW * (1 - 1e-9), HIGH * (1 + 1e-9), 1e4])
def test_alpha_just_past_the_range_fails(name, alpha):
    with pytest.raises(noise.NoiseError, match=rf"alpha = {alpha!r} is outside 0.01 to 50, the range of alpha"):
        ALPHA_FUNCTIONS[name](alpha)


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha, message", [(math.nan, "not finite"), ("1", "not a number")])
def test_garbled_alpha_fails(name, alpha, message):
    with pytest.raises(noise.NoiseError, match=f"alpha = .* {message}"):
        ALPHA_FUNCTIONS[name](alpha)


def test_least_nf_range_ends():
    with pytest.raises(noise.NoiseError, match="low = .* outside 0.01 to 50"):
        noise.paper_least_nf(2e-3, 50.0, LOWEST * (1 - 1e-9), 0.5)
    with pytest.raises(noise.NoiseError, match="high = .* outside 0.01 to 50"):
        noise.paper_least_nf(2e-3, 50.0, 0.05, HIGHEST * (1 + 1e-9))


def test_harmonic_count_limit():
    assert noise.fourier_coefficients(shot, 1.0, noise.HARMONIC_LIMIT + 1).size == noise.HARMONIC_LIMIT + 1
    with pytest.raises(noise.NoiseError, match="count = 2050 must be a whole number from 1 to 2049"):
        noise.fourier_coefficients(shot, 1.0, noise.HARMONIC_LIMIT + 2)


def test_refused_call_computes_nothing(monkeypatch):
    def computed(*args):
        raise AssertionError("the quadrature ran before the arguments were checked")

    monkeypatch.setattr(theory, "cosine_averages", computed)
    for call in (lambda: noise.paper_noise_figure(100.0, 2e-3, 50.0), lambda: noise.folding_sum(shot, 1e4),
                 lambda: noise.paper_least_nf(2e-3, 50.0, 0.05, 100.0)):
        with pytest.raises(noise.NoiseError):
            call()
