import ast
import math
import time
import tracemalloc
from pathlib import Path

import numpy as np
import pytest
import sympy
from scipy import optimize

from irismixsizer import spectral, theory

ALPHAS = [0.01, 0.1, 0.3, 0.5, 1.0, 1.5, 1.93, 2.0, 2.5, 3.0, 5.0, 7.0, 10.0, 50.0]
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
    return optimize.brentq(lambda alpha: theory.cosine_average(theory.f2_prime_taylor, alpha, 0), 1.0, 1.5,
                           xtol=1e-12)


@pytest.mark.xfail(strict=True, raises=(AssertionError, theory.TheoryError),
                   reason="the first-order two-tone IIP2 is infinite where <f2'> = 0 (alpha = 1.3257), "
                          "while the exact IM2 is finite, so the quadrature refuses it there")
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


# ranges and memory

LOW, HIGH = spectral.ALPHA_RANGE
IM2_LOW, IM2_HIGH = spectral.IM2_OFFSETS

ALPHA_FUNCTIONS = {
    "conversion_gain": spectral.conversion_gain,
    "one_tone_coefficients": lambda alpha: spectral.one_tone_coefficients(alpha)[0],
    "two_tone_coefficients": lambda alpha: spectral.two_tone_coefficients(alpha)["im3"],
    "a3_one_tone": spectral.a3_one_tone,
    "a3_published": spectral.a3_published,
    "a3_two_tone": spectral.a3_two_tone,
    "iip3_published": spectral.iip3_published,
    "iip3_two_tone": spectral.iip3_two_tone,
    "a2_published": lambda alpha: spectral.a2_published(alpha, 0.01),
    "iip2_published": lambda alpha: spectral.iip2_published(alpha, 0.01),
    "iip2_two_tone": lambda alpha: spectral.iip2_two_tone(alpha, 0.01),
    "dc_gain": spectral.dc_gain,
    "self_mixing_dc_bench": lambda alpha: spectral.self_mixing_dc_bench(alpha, 0.01),
    "self_mixing_dc_published": lambda alpha: spectral.self_mixing_dc_published(alpha, 0.01),
    "self_mixing_beta_published": lambda alpha: spectral.self_mixing_beta_published(alpha, 0.01),
    "self_mixing_beta_bench": lambda alpha: spectral.self_mixing_beta_bench(alpha, 0.01),
    "one_tone_dc": lambda alpha: spectral.one_tone_dc(alpha, 0.0, [0.01])[0],
    "two_tone_bins": lambda alpha: spectral.two_tone_bins(alpha, 0.0, [0.01], [1])[0, 0],
}

EXACT_GAMMA_FUNCTIONS = {
    "conversion_gain": lambda gamma: spectral.conversion_gain(2.0, gamma),
    "one_tone_coefficients": lambda gamma: spectral.one_tone_coefficients(2.0, gamma)[1],
    "two_tone_coefficients": lambda gamma: spectral.two_tone_coefficients(2.0, gamma)["im2"],
    "self_mixing_dc_bench": lambda gamma: spectral.self_mixing_dc_bench(2.0, gamma),
    "self_mixing_beta_bench": lambda gamma: spectral.self_mixing_beta_bench(2.0, gamma),
    "one_tone_dc": lambda gamma: spectral.one_tone_dc(2.0, gamma, [0.01])[0],
    "two_tone_bins": lambda gamma: spectral.two_tone_bins(2.0, gamma, [0.01], [1])[0, 0],
}

IM2_FUNCTIONS = {
    "a2_published": lambda gamma: spectral.a2_published(2.0, gamma),
    "iip2_published": lambda gamma: spectral.iip2_published(2.0, gamma),
    "iip2_two_tone": lambda gamma: spectral.iip2_two_tone(2.0, gamma),
}

FIRST_ORDER_FUNCTIONS = {
    "self_mixing_dc_published": lambda gamma: spectral.self_mixing_dc_published(2.0, gamma),
    "self_mixing_beta_published": lambda gamma: spectral.self_mixing_beta_published(2.0, gamma),
}

GAMMA_FUNCTIONS = {**EXACT_GAMMA_FUNCTIONS, **IM2_FUNCTIONS, **FIRST_ORDER_FUNCTIONS}


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha", [LOW, HIGH])
def test_alpha_just_inside_the_range(name, alpha):
    assert math.isfinite(ALPHA_FUNCTIONS[name](alpha))


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha", [LOW * (1 - 1e-9), HIGH * (1 + 1e-9), 1e6])
def test_alpha_just_past_the_range_fails(name, alpha):
    with pytest.raises(spectral.SpectralError, match=rf"alpha = {alpha!r} is outside 0.01 to 50, the range of alpha"):
        ALPHA_FUNCTIONS[name](alpha)


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha, message", [(math.nan, "not finite"), (math.inf, "not finite"),
                                            ("2", "not a number"), ("two", "not a number")])
def test_every_function_refuses_garbled_alpha(name, alpha, message):
    with pytest.raises(spectral.SpectralError, match=f"alpha = .* {message}"):
        ALPHA_FUNCTIONS[name](alpha)


@pytest.mark.parametrize("name", EXACT_GAMMA_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-1.0, 0.0, 1.0])
def test_exact_offset_just_inside_the_range(name, gamma):
    assert math.isfinite(EXACT_GAMMA_FUNCTIONS[name](gamma))


@pytest.mark.parametrize("name", EXACT_GAMMA_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-1.000000001, 1.000000001, 1000.0])
def test_exact_offset_just_past_the_range_fails(name, gamma):
    with pytest.raises(spectral.SpectralError, match=rf"gamma = {gamma!r} is outside -1 to 1, the range of gamma"):
        EXACT_GAMMA_FUNCTIONS[name](gamma)


@pytest.mark.parametrize("name", IM2_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-IM2_HIGH, -IM2_LOW, IM2_LOW, IM2_HIGH])
def test_im2_offset_just_inside_the_range(name, gamma):
    assert math.isfinite(IM2_FUNCTIONS[name](gamma))


@pytest.mark.parametrize("name", IM2_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-IM2_HIGH * (1 + 1e-9), IM2_HIGH * (1 + 1e-9), -IM2_LOW * (1 - 1e-6),
                                   IM2_LOW * (1 - 1e-6)])
def test_im2_offset_just_past_the_range_fails(name, gamma):
    with pytest.raises(spectral.SpectralError, match=rf"gamma = {gamma!r} is outside 0.0001 <= \|gamma\| <= 1, "
                                                     "the range of the IM2 forms"):
        IM2_FUNCTIONS[name](gamma)


@pytest.mark.parametrize("name", FIRST_ORDER_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-spectral.FIRST_ORDER_LIMIT, 0.0, spectral.FIRST_ORDER_LIMIT])
def test_first_order_offset_just_inside_the_range(name, gamma):
    assert math.isfinite(FIRST_ORDER_FUNCTIONS[name](gamma))


@pytest.mark.parametrize("name", FIRST_ORDER_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-spectral.FIRST_ORDER_LIMIT * (1 + 1e-9), spectral.FIRST_ORDER_LIMIT * (1 + 1e-9)])
def test_first_order_offset_just_past_the_range_fails(name, gamma):
    with pytest.raises(spectral.SpectralError, match=rf"gamma = {gamma!r} is outside -0.1 to 0.1, "
                                                     "the range of the forms first order in gamma"):
        FIRST_ORDER_FUNCTIONS[name](gamma)


@pytest.mark.parametrize("name", GAMMA_FUNCTIONS)
@pytest.mark.parametrize("gamma, message", [(math.nan, "not finite"), (-math.inf, "not finite"),
                                            ("0.01", "not a number"), (None, "not a number")])
def test_every_function_refuses_garbled_gamma(name, gamma, message):
    with pytest.raises(spectral.SpectralError, match=f"gamma = .* {message}"):
        GAMMA_FUNCTIONS[name](gamma)


def test_im2_forms_refuse_no_offset():
    for function in IM2_FUNCTIONS.values():
        with pytest.raises(spectral.SpectralError, match="gamma = 0.0 must not be zero"):
            function(0.0)


def test_exact_iip2_at_unit_offset():
    # the first-order quadrature gave 4.87 here and now refuses
    assert spectral.iip2_two_tone(2.0, 1.0) == pytest.approx(3.5177188, rel=1e-7)
    with pytest.raises(theory.TheoryError, match="gamma = 1.0 is outside"):
        theory.iip2_two_tone(2.0, 1.0)


@pytest.mark.parametrize("alpha", [LOW, 2.0, HIGH])
@pytest.mark.parametrize("gamma", [-IM2_LOW, IM2_LOW])
def test_im2_holds_at_the_smallest_offset(alpha, gamma):
    exact = theory.exact_products(alpha, gamma)
    assert spectral.iip2_two_tone(alpha, gamma) == pytest.approx(abs(exact["eta"] / exact["a2 two-tone"]), rel=1e-4)
    assert spectral.iip2_published(alpha, gamma) == pytest.approx(abs(exact["eta"] / exact["a2 published"]), rel=1e-4)


def test_sample_count_limit():
    edge = math.pi / (2 * math.sinh(36 / (spectral.SAMPLE_LIMIT - 32)))
    assert spectral.phase_count(edge * (1 - 1e-9)) == spectral.SAMPLE_LIMIT
    with pytest.raises(spectral.SpectralError, match="more than SAMPLE_LIMIT = 2048"):
        spectral.phase_count(edge * (1 + 1e-9))
    widest = HIGH + spectral.OFFSET_LIMIT + 4 * spectral.SWEEP_TOP
    assert spectral.phase_count(widest) <= spectral.SAMPLE_LIMIT
    with pytest.raises(spectral.SpectralError, match="more than SAMPLE_LIMIT"):
        spectral.one_tone_dc(2.0, 0.0, [100.0])
    with pytest.raises(spectral.SpectralError, match="more than SAMPLE_LIMIT"):
        spectral.two_tone_bins(2.0, 0.0, [100.0], [1])


def test_level_limit():
    levels = np.full(spectral.LEVEL_LIMIT, 0.01)
    assert spectral.one_tone_dc(2.0, 0.0, levels).shape == (spectral.LEVEL_LIMIT,)
    assert spectral.two_tone_bins(2.0, 0.0, levels, [1]).shape == (spectral.LEVEL_LIMIT, 1)
    for bad, message in ((np.full(spectral.LEVEL_LIMIT + 1, 0.01), "1 to 21 values"), ([], "1 to 21 values"),
                         ([[0.01]], "1 to 21 values"), ([0.01, math.nan], "finite")):
        with pytest.raises(spectral.SpectralError, match=message):
            spectral.one_tone_dc(2.0, 0.0, bad)
        with pytest.raises(spectral.SpectralError, match=message):
            spectral.two_tone_bins(2.0, 0.0, bad, [1])


def test_envelope_sample_limit():
    assert spectral.envelope_coefficients(np.ones(spectral.SAMPLE_LIMIT)).size == spectral.SAMPLE_LIMIT // 2 + 1
    with pytest.raises(spectral.SpectralError, match="at most 2048"):
        spectral.envelope_coefficients(np.ones(spectral.SAMPLE_LIMIT + 1))


def test_tracemalloc_sees_numpy_arrays():
    tracemalloc.start()
    try:
        np.ones(10**6).sum()
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    assert peak >= 8e6


@pytest.mark.parametrize("call", [
    lambda: spectral.iip2_two_tone(HIGH, spectral.OFFSET_LIMIT),
    lambda: spectral.iip3_two_tone(HIGH),
    lambda: spectral.one_tone_coefficients(HIGH, -spectral.OFFSET_LIMIT),
    lambda: spectral.dc_gain(HIGH),
    lambda: spectral.one_tone_dc(1.0, 0.0, np.full(spectral.LEVEL_LIMIT, 43.0)),
    lambda: spectral.two_tone_bins(1.0, 0.0, np.full(spectral.LEVEL_LIMIT, 21.0), [1]),
])
def test_memory_is_bounded_by_the_sample_count(call):
    tracemalloc.start()
    try:
        call()
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    assert peak < 8e6


REFUSED = [lambda: spectral.iip3_two_tone(1e6), lambda: spectral.conversion_gain(1e6),
           lambda: spectral.iip2_two_tone(2.0, 1000.0), lambda: spectral.self_mixing_beta_bench(2.0, 1000.0),
           lambda: spectral.one_tone_dc(2.0, 0.0, [1e6]), lambda: spectral.two_tone_bins(1e6, 0.0, [0.01], [1]),
           lambda: spectral.gain_peak(1.0, 1e4)]


@pytest.mark.parametrize("call", REFUSED)
def test_refused_call_computes_nothing(call, monkeypatch):
    def computed(*args, **options):
        raise AssertionError("an FFT ran before the arguments were checked")

    monkeypatch.setattr(spectral.np.fft, "rfft", computed)
    start = time.perf_counter()
    with pytest.raises(spectral.SpectralError):
        call()
    assert time.perf_counter() - start < 0.5
