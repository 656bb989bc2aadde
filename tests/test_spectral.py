import ast
import math
from pathlib import Path

import numpy as np
import pytest
import sympy
from scipy import optimize

from irismixsizer import spectral, theory

ALPHAS = [0.1, 0.3, 0.5, 1.0, 1.5, 1.93, 2.0, 2.5, 3.0, 5.0, 7.0, 10.0]
GAMMAS = [0.001, 0.01, 0.05]

# The quadrature and the FFT agree to rounding on eta and c0. The FFT's IM3 comes
# from a polynomial fit over a sweep of the tone level, which leaves about 2e-6 of
# the two-tone coefficient at small alpha. The quadrature's IIP2 is first order in
# gamma and the FFT is exact in gamma, so those differ by terms of order gamma^2
# (4 gamma^2 in eta at small alpha).
ETA_TOLERANCE = 1e-9
ONE_TONE_IM3_TOLERANCE = 1e-6
TWO_TONE_IM3_TOLERANCE = 2e-5


def iip2_tolerance(gamma):
    return 1e-5 + 5 * gamma**2


def test_route_does_not_use_theory():
    tree = ast.parse(Path(spectral.__file__).read_text())
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            imported.add(node.module or "")
            imported.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            imported.update(alias.name for alias in node.names)
    assert imported == {"math", "numbers", "functools", "lru_cache", "numpy", "sympy", "scipy", "optimize"}


# series by sympy

def test_series_coefficients():
    t = sympy.symbols("t")
    expected = [t, 1 - t**2, t**3 - t, -(1 - t**2) * (1 - 3 * t**2) / 3]
    for found, wanted in zip(spectral.series_coefficients(3), expected):
        assert sympy.expand(found - wanted) == 0


def test_published_factors():
    assert spectral.published_factors() == {"equation 9": 3, "equation 18": -1}


# agreement of the two routes

@pytest.mark.parametrize("alpha", ALPHAS)
def test_gains_agree(alpha):
    assert spectral.conversion_gain(alpha) == pytest.approx(theory.conversion_gain(alpha), rel=ETA_TOLERANCE)
    assert spectral.two_tone_coefficients(alpha)["fundamental"] == pytest.approx(theory.conversion_gain(alpha),
                                                                                 rel=ETA_TOLERANCE)
    assert spectral.dc_gain(alpha) == pytest.approx(theory.dc_gain(alpha), rel=ETA_TOLERANCE)


@pytest.mark.parametrize("alpha", ALPHAS)
def test_iip3_agrees(alpha):
    assert spectral.a3_published(alpha) == pytest.approx(theory.a3_published(alpha), rel=ONE_TONE_IM3_TOLERANCE)
    assert spectral.a3_two_tone(alpha) == pytest.approx(theory.a3_two_tone(alpha), rel=TWO_TONE_IM3_TOLERANCE)
    assert spectral.iip3_published(alpha) == pytest.approx(theory.iip3_published(alpha), rel=ONE_TONE_IM3_TOLERANCE)
    assert spectral.iip3_two_tone(alpha) == pytest.approx(theory.iip3_two_tone(alpha), rel=TWO_TONE_IM3_TOLERANCE)


@pytest.mark.parametrize("gamma", GAMMAS)
@pytest.mark.parametrize("alpha", ALPHAS)
def test_iip2_agrees(alpha, gamma):
    tolerance = iip2_tolerance(gamma)
    assert spectral.iip2_published(alpha, gamma) == pytest.approx(theory.iip2_published(alpha, gamma), rel=tolerance)
    assert spectral.iip2_two_tone(alpha, gamma) == pytest.approx(theory.iip2_two_tone(alpha, gamma), rel=tolerance)
    assert spectral.a2_published(alpha, gamma) == pytest.approx(theory.a2_published(alpha, gamma), rel=tolerance)


def zero_of_mean_f2_prime():
    return optimize.brentq(lambda alpha: theory.a2_two_tone(alpha, 1.0), 1.0, 1.5, xtol=1e-12)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the first-order two-tone IIP2 is infinite where <f2'> = 0 (alpha = 1.3257), "
                                       "while the exact IM2 is finite")
@pytest.mark.parametrize("gamma", GAMMAS)
def test_iip2_agrees_at_the_zero_of_the_mean_slope(gamma):
    alpha = zero_of_mean_f2_prime()
    assert spectral.iip2_two_tone(alpha, gamma) == pytest.approx(theory.iip2_two_tone(alpha, gamma),
                                                                 rel=iip2_tolerance(gamma))


@pytest.mark.parametrize("gamma", GAMMAS)
@pytest.mark.parametrize("alpha", ALPHAS)
def test_self_mixing_agrees(alpha, gamma):
    assert spectral.self_mixing_beta_published(alpha, gamma) == pytest.approx(
        theory.self_mixing_beta_published(alpha, gamma), rel=ETA_TOLERANCE)
    assert spectral.self_mixing_beta_bench(alpha, gamma) == pytest.approx(
        theory.self_mixing_beta_bench(alpha, gamma), rel=ETA_TOLERANCE)
    assert spectral.self_mixing_dc_bench(alpha, gamma) == pytest.approx(
        theory.self_mixing_dc_bench(alpha, gamma), rel=ETA_TOLERANCE)


def test_im2_sign_follows_the_offset():
    assert spectral.two_tone_coefficients(0.5, 0.01)["im2"] < 0
    assert spectral.two_tone_coefficients(0.5, -0.01)["im2"] > 0
    assert spectral.two_tone_coefficients(2.0, 0.01)["im2"] > 0


def test_iip2_examples():
    assert round(spectral.iip2_published(2.0, 0.01)) == 312
    assert round(spectral.iip2_two_tone(2.0, 0.01)) == 487
    assert spectral.self_mixing_beta_published(3.0, 0.01) == pytest.approx(0.0127, abs=5e-5)


def test_one_tone_cubic_holds_c36():
    # a single tone at 2 f_LO puts 1/4 beta^3 on 6 f_LO, which c36 converts to dc
    alpha = 2.1
    one_tone = spectral.a3_one_tone(alpha)
    two_tone = spectral.a3_two_tone(alpha)
    assert one_tone != pytest.approx(0.75 * two_tone, rel=0.1)
    assert one_tone * 3 == pytest.approx(theory.a3_published(alpha), rel=ONE_TONE_IM3_TOLERANCE)


# peak, inputs

def test_gain_peak():
    alpha, eta = spectral.gain_peak()
    assert abs(alpha - 1.93) < 0.01
    assert eta == pytest.approx(-0.20284, abs=1e-5)


@pytest.mark.parametrize("low, high", [(0.3, 1.5), (2.5, 6.0)])
def test_gain_peak_outside_the_range_fails(low, high):
    with pytest.raises(spectral.SpectralError, match="edge"):
        spectral.gain_peak(low, high)


@pytest.mark.parametrize("alpha, message", [(-2.0, "must be positive"), (math.nan, "not finite"),
                                            ("2", "not a number"), (None, "not a number")])
def test_bad_alpha_fails(alpha, message):
    for function in (spectral.conversion_gain, spectral.iip3_two_tone, spectral.iip3_published):
        with pytest.raises(ValueError, match=f"alpha = .* {message}"):
            function(alpha)


@pytest.mark.parametrize("gamma, message", [("0.01", "not a number"), (math.inf, "not finite"),
                                            (0.0, "must not be zero")])
def test_bad_gamma_fails(gamma, message):
    for function in (spectral.iip2_two_tone, spectral.iip2_published):
        with pytest.raises(spectral.SpectralError, match=f"gamma = .* {message}"):
            function(2.0, gamma)


# envelopes by FFT

def test_envelope_with_two_terms():
    theta = 2 * np.pi * np.arange(64) / 64
    amplitude = 0.7
    samples = 1 + (amplitude * np.cos(theta)) ** 2
    coefficients = spectral.envelope_coefficients(samples)
    assert coefficients[0].real == pytest.approx(1 + amplitude**2 / 2, rel=1e-14)
    assert coefficients[2].real == pytest.approx(amplitude**2 / 4, rel=1e-14)
    assert np.max(np.abs(np.delete(coefficients, [0, 2]))) < 1e-15
    assert spectral.folding_sum(samples) == pytest.approx((1 + amplitude**2 / 2) ** 2 + amplitude**4 / 8, rel=1e-14)
    assert spectral.folding_sum(samples) == pytest.approx(np.mean(samples**2), rel=1e-14)


def test_odd_sample_count_folds_the_same():
    theta = 2 * np.pi * np.arange(63) / 63
    samples = np.tanh(2 * np.cos(theta))
    assert spectral.folding_sum(samples) == pytest.approx(np.mean(samples**2), rel=1e-13)


@pytest.mark.parametrize("samples, message", [([1.0, 2.0], "four or more"), ([[1.0] * 4], "one row"),
                                              ([1.0, math.nan, 1.0, 1.0], "finite")])
def test_bad_samples_fail(samples, message):
    with pytest.raises(spectral.SpectralError, match=message):
        spectral.envelope_coefficients(samples)
