import math

import numpy as np
import pytest
from scipy import integrate

from irismixsizer import theory


# hand calculations

@pytest.mark.parametrize("alpha", [0.05, 0.1])
def test_conversion_gain_follows_its_alpha_squared_series(alpha):
    # sech^2 u = 1 - u^2 + 2u^4/3 - 17u^6/45, and <cos^2 cos 2> = 1/4, <cos^4 cos 2> = 1/4, <cos^6 cos 2> = 15/64
    series = -alpha**2 / 4 + alpha**4 / 6 - 17 * alpha**6 / 192
    assert theory.conversion_gain(alpha) == pytest.approx(series, rel=2e-6)


def test_dc_gain_follows_its_series():
    alpha = 0.1
    # <cos^2> = 1/2, <cos^4> = 3/8, <cos^6> = 5/16
    assert theory.dc_gain(alpha) == pytest.approx(1 - alpha**2 / 2 + alpha**4 / 4 - 17 * alpha**6 / 144, rel=1e-8)


def test_iip3_approaches_the_ideal_limiter():
    alpha = 40.0
    # the limiter's <sgn(alpha cos + d) cos 2> = -(2/pi)(s - s^3/2) and <.. cos 6> = -(6s - 35s^3)/(3 pi), s = d/alpha
    assert theory.iip3_two_tone(alpha) == pytest.approx(alpha * math.sqrt(8 / 3), rel=5e-3)
    assert theory.iip3_published(alpha) == pytest.approx(alpha * math.sqrt(8 / 33), rel=5e-3)
    assert theory.iip3_limiter_two_tone(alpha) == pytest.approx(65.32, abs=0.01)
    assert theory.iip3_limiter_published(alpha) == pytest.approx(19.70, abs=0.01)


def test_conversion_gain_tends_to_the_limiter():
    assert theory.conversion_gain(40.0) == pytest.approx(-2 / (math.pi * 40), rel=2e-3)
    assert theory.dc_gain(40.0) == pytest.approx(2 / (math.pi * 40), rel=2e-3)


@pytest.mark.parametrize("x", [-2.0, -0.3, 0.0, 0.7, 3.0])
def test_coefficients_against_finite_differences(x):
    step = 1e-3
    values = [math.tanh(x + k * step) for k in range(-3, 4)]
    second = (values[4] - 2 * values[3] + values[2]) / step**2
    third = (values[5] - 2 * values[4] + 2 * values[2] - values[1]) / (2 * step**3)
    assert theory.f1(x) == pytest.approx((values[4] - values[2]) / (2 * step), abs=1e-6)
    assert theory.f2(x) == pytest.approx(second / 2, abs=1e-6)
    assert theory.f3_taylor(x) == pytest.approx(third / 6, abs=1e-5)
    assert theory.f3_published(x) == pytest.approx(third / 2, abs=1e-5)
    slope = (theory.f2(x + 1e-4) - theory.f2(x - 1e-4)) / 2e-4
    assert theory.f2_prime_taylor(x) == pytest.approx(slope, abs=1e-7)
    assert theory.f2_prime_published(x) == pytest.approx(-slope, abs=1e-7)


def test_equation_16_as_printed_has_no_mean():
    assert abs(theory.cosine_average(theory.f2, 3.0, 0)) < 1e-15
    assert theory.self_mixing_dc_published(3.0, 0.01) == pytest.approx(0.01 * theory.dc_gain(3.0))


@pytest.mark.parametrize("alpha", [0.1, 1.0, 1.93, 5.0, 10.0, 20.0])
@pytest.mark.parametrize("harmonic", [0, 2, 6])
def test_quadrature_against_adaptive_quad(alpha, harmonic):
    for function in (theory.f1, theory.f3_published, theory.f2_prime_published):
        reference = integrate.quad(lambda t: float(function(alpha * math.cos(t))) * math.cos(harmonic * t),
                                   0, math.pi, epsabs=1e-13, epsrel=1e-11, limit=400)[0] / math.pi
        assert theory.cosine_average(function, alpha, harmonic) == pytest.approx(reference, abs=1e-13)


def test_offset_against_adaptive_quad():
    reference = integrate.quad(lambda t: math.tanh(3 * math.cos(t) + 0.05), 0, math.pi, epsabs=1e-14)[0] / math.pi
    assert theory.self_mixing_dc_bench(3.0, 0.05) == pytest.approx(reference, abs=1e-13)


# the worked examples of Sections 2.1 and 2.3

def test_gain_peak():
    alpha, eta = theory.gain_peak()
    assert abs(alpha - 1.93) < 0.01
    assert eta == pytest.approx(theory.conversion_gain(alpha))
    assert abs(eta) > abs(theory.conversion_gain(alpha - 0.05))
    assert abs(eta) > abs(theory.conversion_gain(alpha + 0.05))


def test_lo_level_of_the_gain_peak():
    assert theory.volts(1.93) * 1e3 == pytest.approx(100.3, abs=0.1)
    assert theory.dbm(theory.volts(1.93)) == pytest.approx(-9.97, abs=0.01)


def test_iip2_example():
    iip2 = theory.iip2_published(2.0, 0.01)
    assert round(iip2) == 312
    assert theory.volts(iip2) == pytest.approx(16.2, abs=0.05)
    assert theory.dbm(theory.volts(iip2)) == pytest.approx(34.2, abs=0.05)
    assert round(theory.iip2_two_tone(2.0, 0.01)) == 487


def test_self_mixing_example():
    beta = theory.self_mixing_beta_published(3.0, 0.01)
    assert beta == pytest.approx(0.0127, abs=5e-5)
    assert theory.volts(beta) * 1e3 == pytest.approx(0.66, abs=0.005)
    assert round(theory.dbm(theory.volts(beta))) == -54
    assert theory.self_mixing_beta_bench(3.0, 0.01) == pytest.approx(beta, rel=1e-4)


def test_self_mixing_tends_to_the_offset_itself():
    assert theory.self_mixing_beta_published(40.0, 0.01) == pytest.approx(0.01, rel=2e-3)


def test_published_forms_differ_from_two_tone_forms():
    # equation (9) is three times the Taylor coefficient and (15) adds c36
    alpha = 2.1
    c32, c36 = theory.c32_published(alpha), theory.c36_published(alpha)
    assert c32 == pytest.approx(3 * theory.a3_two_tone(alpha), rel=1e-12)
    assert theory.a3_published(alpha) == pytest.approx(0.75 * c32 + 0.25 * c36, rel=1e-12)
    ratio = theory.iip3_two_tone(alpha) / theory.iip3_published(alpha)
    assert ratio**2 == pytest.approx(3 * (0.75 + 0.25 * c36 / c32), rel=1e-12)
    assert 20 * math.log10(ratio) == pytest.approx(4.70, abs=0.01)


def test_iip2_scales_inversely_with_the_offset():
    assert theory.iip2_two_tone(2.0, 0.001) == pytest.approx(10 * theory.iip2_two_tone(2.0, 0.01), rel=1e-12)
    assert theory.iip2_published(2.0, -0.01) == pytest.approx(theory.iip2_published(2.0, 0.01), rel=1e-12)


# picking a peak

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_greatest_inside_in_both_orders(values):
    assert theory.greatest_inside([0.0, 1.0, 2.0], values) == 1


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0]])
def test_greatest_at_an_edge_fails(values):
    with pytest.raises(theory.TheoryError, match="edge"):
        theory.greatest_inside([0.0, 1.0, 2.0], values)


def test_greatest_inside_rejects_bad_rows():
    with pytest.raises(theory.TheoryError, match="values must be finite"):
        theory.greatest_inside([0.0, 1.0, 2.0], [1.0, math.nan, 2.0])
    with pytest.raises(theory.TheoryError, match="as long as positions"):
        theory.greatest_inside([0.0, 1.0], [1.0, 3.0, 2.0])


@pytest.mark.parametrize("low, high", [(0.3, 1.5), (2.5, 6.0)])
def test_gain_peak_outside_the_range_fails(low, high):
    with pytest.raises(theory.TheoryError, match="edge"):
        theory.gain_peak(low, high)


def test_gain_peak_range_reversed_fails():
    with pytest.raises(theory.TheoryError, match="high"):
        theory.gain_peak(3.0, 1.0)


# garbled inputs

@pytest.mark.parametrize("function", [theory.conversion_gain, theory.dc_gain, theory.iip3_published,
                                      theory.iip3_two_tone, theory.a3_published, theory.a3_two_tone])
@pytest.mark.parametrize("alpha, message", [(-1.0, "must be positive"), (0.0, "must be positive"),
                                            (math.nan, "not finite"), (math.inf, "not finite"),
                                            ("2", "not a number"), (None, "not a number"), (True, "not a number")])
def test_bad_alpha_fails(function, alpha, message):
    with pytest.raises(ValueError, match=f"alpha = .* {message}"):
        function(alpha)


@pytest.mark.parametrize("function", [theory.iip2_published, theory.iip2_two_tone, theory.a2_published,
                                      theory.a2_two_tone, theory.self_mixing_beta_published,
                                      theory.self_mixing_beta_bench, theory.self_mixing_dc_published])
@pytest.mark.parametrize("gamma, message", [("0.01", "not a number"), (math.nan, "not finite"),
                                            (None, "not a number"), ([0.01], "not a number")])
def test_bad_gamma_fails(function, gamma, message):
    with pytest.raises(theory.TheoryError, match=f"gamma = .* {message}"):
        function(2.0, gamma)


def test_just_inside_the_limits():
    assert theory.conversion_gain(1e-6) == pytest.approx(-0.25e-12, rel=1e-9)
    assert theory.iip2_two_tone(2.0, 1e-9) == pytest.approx(4.8666068e9, rel=1e-7)


@pytest.mark.parametrize("function", [theory.iip2_published, theory.iip2_two_tone])
def test_iip2_without_offset_fails(function):
    with pytest.raises(theory.TheoryError, match="gamma = 0.0 must not be zero"):
        function(2.0, 0.0)


def test_bad_levels_fail():
    with pytest.raises(theory.TheoryError, match="peak_volts"):
        theory.dbm(-0.1)
    with pytest.raises(theory.TheoryError, match="resistance"):
        theory.dbm(0.1, "50")
    with pytest.raises(theory.TheoryError, match="temperature"):
        theory.thermal_voltage(-3)


def test_numpy_numbers_are_accepted():
    assert theory.conversion_gain(np.float64(2.0)) == theory.conversion_gain(2.0)
    assert theory.iip2_two_tone(np.int64(2), np.float32(0.01)) == pytest.approx(486.66, abs=0.01)
