import math
import time

import numpy as np
import pytest
from scipy import integrate, optimize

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


@pytest.mark.parametrize("alpha", [0.01, 0.1, 1.0, 1.93, 5.0, 10.0, 20.0, 50.0])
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
    low, high = theory.ALPHA_RANGE
    series = -low**2 / 4 + low**4 / 6 - 17 * low**6 / 192
    assert theory.conversion_gain(low) == pytest.approx(series, rel=1e-9, abs=0)
    assert theory.conversion_gain(high) == pytest.approx(-2 / (math.pi * high), rel=2e-3, abs=0)
    assert theory.iip2_two_tone(2.0, 1e-9) == pytest.approx(4.8666068e9, rel=1e-7, abs=0)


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


# ranges

LOW, HIGH = theory.ALPHA_RANGE
FIRST_LOW, FIRST_HIGH = theory.FIRST_ORDER_OFFSETS

ALPHA_FUNCTIONS = {
    "conversion_gain": theory.conversion_gain,
    "dc_gain": theory.dc_gain,
    "c32_published": theory.c32_published,
    "c36_published": theory.c36_published,
    "a3_published": theory.a3_published,
    "a3_two_tone": theory.a3_two_tone,
    "iip3_published": theory.iip3_published,
    "iip3_two_tone": theory.iip3_two_tone,
    "iip3_limiter_published": theory.iip3_limiter_published,
    "iip3_limiter_two_tone": theory.iip3_limiter_two_tone,
    "cosine_average": lambda alpha: theory.cosine_average(theory.f1, alpha, 2),
    "cosine_averages": lambda alpha: theory.cosine_averages(theory.f1, alpha, [0, 2])[1],
    "exact_products": lambda alpha: theory.exact_products(alpha, 0.01)["eta"],
    "a2_published": lambda alpha: theory.a2_published(alpha, 0.01),
    "a2_two_tone": lambda alpha: theory.a2_two_tone(alpha, 0.01),
    "iip2_published": lambda alpha: theory.iip2_published(alpha, 0.01),
    "iip2_two_tone": lambda alpha: theory.iip2_two_tone(alpha, 0.01),
    "self_mixing_dc_published": lambda alpha: theory.self_mixing_dc_published(alpha, 0.01),
    "self_mixing_dc_bench": lambda alpha: theory.self_mixing_dc_bench(alpha, 0.01),
    "self_mixing_beta_published": lambda alpha: theory.self_mixing_beta_published(alpha, 0.01),
    "self_mixing_beta_bench": lambda alpha: theory.self_mixing_beta_bench(alpha, 0.01),
}

EXACT_GAMMA_FUNCTIONS = {
    "cosine_average": lambda gamma: theory.cosine_average(theory.f0, 2.0, 0, gamma),
    "cosine_averages": lambda gamma: theory.cosine_averages(theory.f1, 2.0, [2], gamma)[0],
    "exact_products": lambda gamma: theory.exact_products(2.0, gamma)["a2 two-tone"],
    "self_mixing_dc_bench": lambda gamma: theory.self_mixing_dc_bench(2.0, gamma),
    "self_mixing_beta_bench": lambda gamma: theory.self_mixing_beta_bench(2.0, gamma),
}

FIRST_ORDER_FUNCTIONS = {
    "a2_published": lambda gamma: theory.a2_published(2.0, gamma),
    "a2_two_tone": lambda gamma: theory.a2_two_tone(2.0, gamma),
    "iip2_published": lambda gamma: theory.iip2_published(2.0, gamma),
    "iip2_two_tone": lambda gamma: theory.iip2_two_tone(2.0, gamma),
    "self_mixing_dc_published": lambda gamma: theory.self_mixing_dc_published(2.0, gamma),
    "self_mixing_beta_published": lambda gamma: theory.self_mixing_beta_published(2.0, gamma),
}


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha", [LOW, LOW * (1 + 1e-9), HIGH * (1 - 1e-9), HIGH])
def test_alpha_just_inside_the_range(name, alpha):
    assert math.isfinite(ALPHA_FUNCTIONS[name](alpha))


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha", [LOW * (1 - 1e-9), HIGH * (1 + 1e-9), 1e3, 1e6])
def test_alpha_just_past_the_range_fails(name, alpha):
    with pytest.raises(theory.TheoryError, match=rf"alpha = {alpha!r} is outside 0.01 to 50, the range of alpha"):
        ALPHA_FUNCTIONS[name](alpha)


@pytest.mark.parametrize("name", ALPHA_FUNCTIONS)
@pytest.mark.parametrize("alpha, message", [(math.nan, "not finite"), (math.inf, "not finite"),
                                            (-math.inf, "not finite"), ("2", "not a number"),
                                            ("two", "not a number"), (None, "not a number")])
def test_every_function_refuses_garbled_alpha(name, alpha, message):
    with pytest.raises(theory.TheoryError, match=f"alpha = .* {message}"):
        ALPHA_FUNCTIONS[name](alpha)


@pytest.mark.parametrize("name", EXACT_GAMMA_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-1.0, -0.999999999, 0.0, 0.999999999, 1.0])
def test_exact_offset_just_inside_the_range(name, gamma):
    assert math.isfinite(EXACT_GAMMA_FUNCTIONS[name](gamma))


@pytest.mark.parametrize("name", EXACT_GAMMA_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-1.000000001, 1.000000001, 1000.0])
def test_exact_offset_just_past_the_range_fails(name, gamma):
    with pytest.raises(theory.TheoryError, match=rf"gamma = {gamma!r} is outside -1 to 1"):
        EXACT_GAMMA_FUNCTIONS[name](gamma)


@pytest.mark.parametrize("name", FIRST_ORDER_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-FIRST_HIGH, -FIRST_LOW, FIRST_LOW, FIRST_LOW * (1 + 1e-9),
                                   FIRST_HIGH * (1 - 1e-9), FIRST_HIGH])
def test_first_order_offset_just_inside_the_range(name, gamma):
    assert math.isfinite(FIRST_ORDER_FUNCTIONS[name](gamma))


@pytest.mark.parametrize("name", FIRST_ORDER_FUNCTIONS)
@pytest.mark.parametrize("gamma", [-FIRST_HIGH * (1 + 1e-9), FIRST_HIGH * (1 + 1e-9), -FIRST_LOW * (1 - 1e-6),
                                   FIRST_LOW * (1 - 1e-6), 1.0])
def test_first_order_offset_just_past_the_range_fails(name, gamma):
    with pytest.raises(theory.TheoryError, match=rf"gamma = {gamma!r} is outside 1e-09 <= \|gamma\| <= 0.1"):
        FIRST_ORDER_FUNCTIONS[name](gamma)


@pytest.mark.parametrize("name", [*EXACT_GAMMA_FUNCTIONS, *FIRST_ORDER_FUNCTIONS])
@pytest.mark.parametrize("gamma, message", [(math.nan, "not finite"), (math.inf, "not finite"),
                                            (-math.inf, "not finite"), ("0.01", "not a number"),
                                            ("offset", "not a number"), (None, "not a number")])
def test_every_function_refuses_garbled_gamma(name, gamma, message):
    function = {**EXACT_GAMMA_FUNCTIONS, **FIRST_ORDER_FUNCTIONS}[name]
    with pytest.raises(theory.TheoryError, match=f"gamma = .* {message}"):
        function(gamma)


@pytest.mark.parametrize("name", ["a2_published", "a2_two_tone", "self_mixing_dc_published",
                                  "self_mixing_beta_published"])
def test_first_order_forms_vanish_without_offset(name):
    assert FIRST_ORDER_FUNCTIONS[name](0.0) == 0.0


@pytest.mark.parametrize("function", [theory.iip2_published, theory.iip2_two_tone])
def test_first_order_iip2_at_unit_offset_is_refused(function):
    # the two-tone form gave 4.87 here against 3.52 exact in gamma
    with pytest.raises(theory.TheoryError, match=r"gamma = 1.0 is outside 1e-09 <= \|gamma\| <= 0.1"):
        function(2.0, 1.0)
    exact = theory.exact_products(2.0, 1.0)
    assert abs(exact["eta"] / exact["a2 two-tone"]) == pytest.approx(3.5177188, rel=1e-7)


@pytest.mark.parametrize("first", [1.049, 0.951])
def test_first_order_inside_the_tolerance_in_both_directions(first):
    assert theory.FIRST_ORDER_TOLERANCE == 0.05
    assert theory.held("iip2_two_tone", 2.0, 0.01, first, 1.0) == first


@pytest.mark.parametrize("first, exact", [(1.051, 1.0), (0.949, 1.0), (1.0, 0.0), (1.0, math.nan)])
def test_first_order_past_the_tolerance_fails(first, exact):
    with pytest.raises(theory.TheoryError, match="more than 5% apart"):
        theory.held("iip2_two_tone", 2.0, 0.01, first, exact)


def zero_of_mean_f2_prime():
    return optimize.brentq(lambda alpha: theory.cosine_average(theory.f2_prime_taylor, alpha, 0), 1.0, 1.5,
                           xtol=1e-12)


@pytest.mark.parametrize("step", [-0.003, 0.003])
def test_two_tone_iip2_beside_the_zero_of_the_mean_slope(step):
    # at gamma = 0.01 the first-order form is more than 5% off from about 1.3248 to 1.3267
    alpha = zero_of_mean_f2_prime() + step
    exact = theory.exact_products(alpha, 0.01)
    assert theory.iip2_two_tone(alpha, 0.01) == pytest.approx(abs(exact["eta"] / exact["a2 two-tone"]), rel=0.05)


@pytest.mark.parametrize("step", [-0.0005, 0.0, 0.0005])
@pytest.mark.parametrize("function", [theory.iip2_two_tone, theory.a2_two_tone])
def test_two_tone_iip2_at_the_zero_of_the_mean_slope_is_refused(function, step):
    with pytest.raises(theory.TheoryError, match="more than 5% apart"):
        function(zero_of_mean_f2_prime() + step, 0.01)


@pytest.mark.parametrize("alpha", [LOW, 0.1, 1.0, 1.93, 3.0, 10.0, HIGH])
@pytest.mark.parametrize("gamma", [-FIRST_HIGH, FIRST_HIGH])
def test_first_order_self_mixing_holds_over_the_range(alpha, gamma):
    assert theory.self_mixing_beta_published(alpha, gamma) == pytest.approx(
        theory.self_mixing_beta_bench(alpha, gamma), rel=0.04)
    assert theory.self_mixing_dc_published(alpha, gamma) == pytest.approx(
        theory.self_mixing_dc_bench(alpha, gamma), rel=0.04)


def test_self_mixing_beta_without_conversion_gain_fails(monkeypatch):
    monkeypatch.setattr(theory, "exact_products", lambda alpha, gamma: {"eta": 0.0, "dc": 0.1})
    with pytest.raises(theory.TheoryError, match="conversion gain .* is zero"):
        theory.self_mixing_beta_bench(2.0, 0.5)


def test_gain_peak_range_ends():
    assert abs(theory.gain_peak(LOW, HIGH)[0] - 1.9337) < 1e-3
    with pytest.raises(theory.TheoryError, match="low = .* is outside 0.01 to 50"):
        theory.gain_peak(LOW * (1 - 1e-9), 3.0)
    with pytest.raises(theory.TheoryError, match="high = .* is outside 0.01 to 50"):
        theory.gain_peak(1.0, HIGH * (1 + 1e-9))
    with pytest.raises(theory.TheoryError, match="points = 2 must be"):
        theory.gain_peak(1.0, 3.0, points=2)
    with pytest.raises(theory.TheoryError, match="points = 1002 must be"):
        theory.gain_peak(1.0, 3.0, points=1002)


def test_harmonic_limits():
    assert math.isfinite(theory.cosine_averages(theory.f1, 1.0, [theory.HARMONIC_LIMIT])[0])
    for harmonics, shown in (([theory.HARMONIC_LIMIT + 1], "2049"), ([-1], "-1"), ([2.0], "2.0"), (["2"], "'2'")):
        with pytest.raises(theory.TheoryError, match=f"harmonic = {shown} must be a whole number from 0 to 2048"):
            theory.cosine_averages(theory.f1, 1.0, harmonics)
    with pytest.raises(theory.TheoryError, match="one harmonic or more"):
        theory.cosine_averages(theory.f1, 1.0, [])


def test_node_count_limits():
    top = HIGH + theory.OFFSET_LIMIT
    assert theory.node_count(top, theory.HARMONIC_LIMIT) == 4544
    with pytest.raises(theory.TheoryError, match="alpha = .* is above 51"):
        theory.node_count(top * (1 + 1e-9))


REFUSED = [lambda: theory.conversion_gain(1e3), lambda: theory.conversion_gain(1e4),
           lambda: theory.iip3_two_tone(1e6), lambda: theory.self_mixing_beta_bench(2.0, 1000.0),
           lambda: theory.iip2_two_tone(2.0, 1.0), lambda: theory.iip2_published(1e4, 0.01),
           lambda: theory.cosine_averages(theory.f1, 2.0, [10**6]), lambda: theory.gain_peak(1.0, 1e4)]


@pytest.mark.parametrize("call", REFUSED)
def test_refused_call_computes_nothing(call, monkeypatch):
    def computed(*args):
        raise AssertionError("the quadrature ran before the arguments were checked")

    for name in ("legendre_nodes", "cached_table", "quadrature_table"):
        monkeypatch.setattr(theory, name, computed)
    start = time.perf_counter()
    with pytest.raises(theory.TheoryError):
        call()
    assert time.perf_counter() - start < 0.5
