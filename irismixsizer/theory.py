import math
import numbers
from functools import lru_cache

import numpy as np
from scipy import optimize, special

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

PAPER = "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers"

# 2 V_T = 52 mV in the paper (alpha = 2 is 104 mV)
PAPER_THERMAL_VOLTAGE = 0.026

# ranges, normalised to 2 V_T, with their reasons in doc/theory.md
ALPHA_RANGE = (0.01, 50.0)
OFFSET_LIMIT = 1.0
FIRST_ORDER_OFFSETS = (1e-9, 0.1)
FIRST_ORDER_TOLERANCE = 0.05
HARMONIC_LIMIT = 2048
CACHED_TABLE = 2**18


class TheoryError(ValueError):
    pass


def number(name, value, positive=False, nonzero=False):
    """Return value as a float, or raise TheoryError naming the argument."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TheoryError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TheoryError(f"{name} = {value!r} is not finite")
    if positive and value <= 0:
        raise TheoryError(f"{name} = {value!r} must be positive")
    if nonzero and value == 0:
        raise TheoryError(f"{name} = {value!r} must not be zero")
    return value


def alpha_value(alpha, name="alpha"):
    """alpha as a float inside ALPHA_RANGE, or TheoryError naming the argument and the range."""
    alpha = number(name, alpha, positive=True)
    low, high = ALPHA_RANGE
    if not low <= alpha <= high:
        raise TheoryError(f"{name} = {alpha!r} is outside {low:g} to {high:g}, the range of alpha")
    return alpha


def exact_offset(gamma):
    """gamma for a form exact in gamma, |gamma| <= OFFSET_LIMIT."""
    gamma = number("gamma", gamma)
    if abs(gamma) > OFFSET_LIMIT:
        raise TheoryError(f"gamma = {gamma!r} is outside -{OFFSET_LIMIT:g} to {OFFSET_LIMIT:g}, "
                          f"the range of the forms exact in gamma")
    return gamma


def first_order_offset(gamma, zero=True):
    """gamma for a form first order in gamma, FIRST_ORDER_OFFSETS in |gamma|, or zero where zero is allowed."""
    gamma = number("gamma", gamma, nonzero=not zero)
    low, high = FIRST_ORDER_OFFSETS
    if gamma != 0 and not low <= abs(gamma) <= high:
        raise TheoryError(f"gamma = {gamma!r} is outside {low:g} <= |gamma| <= {high:g}, "
                          f"the range of the forms first order in gamma")
    return gamma


def held(name, alpha, gamma, first, exact):
    """first, or TheoryError where it lies more than FIRST_ORDER_TOLERANCE from the value exact in gamma."""
    if gamma == 0:
        return first
    if exact == 0 or not abs(first / exact - 1) <= FIRST_ORDER_TOLERANCE:
        raise TheoryError(f"{name} at alpha = {alpha:g}, gamma = {gamma:g} is {first:.6g} to first order in gamma "
                          f"and {exact:.6g} exactly, more than {FIRST_ORDER_TOLERANCE:.0%} apart "
                          f"(irismixsizer.spectral is exact in gamma)")
    return first


def thermal_voltage(temperature):
    return BOLTZMANN * number("temperature", temperature, positive=True) / CHARGE


def volts(normalised, thermal=PAPER_THERMAL_VOLTAGE):
    """Peak voltage of a level normalised to 2 V_T."""
    return number("normalised", normalised) * 2 * number("thermal", thermal, positive=True)


def dbm(peak_volts, resistance=50.0):
    """Power of a sine of the given peak voltage into a fictitious load (Section 2.1)."""
    peak_volts = number("peak_volts", peak_volts, positive=True)
    resistance = number("resistance", resistance, positive=True)
    return 10 * math.log10(peak_volts**2 / (2 * resistance) / 1e-3)


# series coefficients of tanh(x + delta), equations (6) to (9) and (18) of PAPER

def f0(x):
    return np.tanh(x)


def f1(x):
    t = np.tanh(x)
    return (1 - t) * (1 + t)


def f2(x):
    t = np.tanh(x)
    return -t * (1 - t) * (1 + t)


def f3_published(x):
    """Equation (9) as printed, three times the delta^3 coefficient."""
    t = np.tanh(x)
    return -(1 - t) * (1 + t) * (1 - 3 * t * t)


def f3_taylor(x):
    return f3_published(x) / 3


def f2_prime_published(x):
    """Equation (18) as printed, the negative of the derivative of equation (8)."""
    t2 = np.tanh(x) ** 2
    return 1 - 4 * t2 + 3 * t2 * t2


def f2_prime_taylor(x):
    return -f2_prime_published(x)


# quadrature

@lru_cache(maxsize=None)
def legendre_nodes(count):
    """theta at the Gauss-Legendre nodes on [0, pi], and half the weights."""
    nodes, weights = special.roots_legendre(count)
    return (nodes + 1) * (math.pi / 2), weights / 2


def quadrature_table(count, harmonics):
    """cos(theta) at the Gauss-Legendre nodes on [0, pi], and the weights times cos(k theta).

    Tables of up to CACHED_TABLE entries are kept, 64 of them at most, so that the cache
    stays under 128 MB. The nodes of every count are kept, since they take a time that
    grows as the count squared.
    """
    if count * len(harmonics) <= CACHED_TABLE:
        return cached_table(count, harmonics)
    theta, weights = legendre_nodes(count)
    return np.cos(theta), np.cos(np.outer(harmonics, theta)) * weights


@lru_cache(maxsize=64)
def cached_table(count, harmonics):
    theta, weights = legendre_nodes(count)
    return np.cos(theta), np.cos(np.outer(harmonics, theta)) * weights


def node_count(alpha, harmonic=0):
    """Gauss-Legendre nodes on [0, pi] for f(alpha cos theta + gamma) cos(k theta), alpha here being alpha + |gamma|.

    tanh has poles at +-j pi/2, so the integrand has a pole pi/2 away in alpha cos theta,
    and the count grows with the inverse of that pole's distance to the interval. Against
    adaptive quadrature it is held within 1e-13 from alpha = 0.01 to 50. The count is rounded
    up to a multiple of 32 so that few tables are cached. alpha must not pass the top of
    ALPHA_RANGE plus OFFSET_LIMIT, nor harmonic HARMONIC_LIMIT, because the nodes take a
    time that grows as their count squared. The largest count is then 4544 (about 1 s).
    """
    alpha = number("alpha", alpha, positive=True)
    if alpha > ALPHA_RANGE[1] + OFFSET_LIMIT:
        raise TheoryError(f"alpha = {alpha!r} is above {ALPHA_RANGE[1] + OFFSET_LIMIT:g}, "
                          f"the top of the range of alpha plus the offset limit")
    harmonic = harmonic_value(harmonic)
    distance = math.asinh(math.pi / (2 * max(alpha, 1e-3))) / (math.pi / 2)
    rate = math.log(distance + math.sqrt(1 + distance * distance))
    count = 40 / rate + 1.2 * harmonic + 24
    return int(math.ceil(count / 32) * 32)


def harmonic_value(harmonic):
    if isinstance(harmonic, bool) or not isinstance(harmonic, numbers.Integral) or not 0 <= harmonic <= HARMONIC_LIMIT:
        raise TheoryError(f"harmonic = {harmonic!r} must be a whole number from 0 to {HARMONIC_LIMIT}")
    return int(harmonic)


def cosine_averages(function, alpha, harmonics, gamma=0.0):
    """Means of function(alpha cos theta + gamma) cos(k theta) over one period, one for each k.

    This is the normalisation of equations (11) to (13), so the Fourier series of the
    function has the coefficient 2 c_k on cos(k theta) for k > 0. alpha lies in
    ALPHA_RANGE, |gamma| up to OFFSET_LIMIT and each k up to HARMONIC_LIMIT.
    """
    alpha = alpha_value(alpha)
    gamma = exact_offset(gamma)
    harmonics = tuple(harmonic_value(k) for k in harmonics)
    if not harmonics:
        raise TheoryError("harmonics must hold one harmonic or more")
    cosine, table = quadrature_table(node_count(alpha + abs(gamma), max(harmonics)), harmonics)
    return table @ function(alpha * cosine + gamma)


def cosine_average(function, alpha, harmonic=0, gamma=0.0):
    """One mean of cosine_averages, with its ranges."""
    return float(cosine_averages(function, alpha, [harmonic], gamma)[0])


# conversion gain, Section 2.1

def conversion_gain(alpha):
    """eta of equation (11), signed. The same in both forms. alpha in ALPHA_RANGE."""
    return cosine_average(f1, alpha, 2)


def dc_gain(alpha):
    """c0, the mean of f1, which is the gain from a dc input (offset) to the output dc. alpha in ALPHA_RANGE."""
    return cosine_average(f1, alpha, 0)


def gain_peak(low=1.0, high=3.0, points=41):
    """The alpha of the largest |eta| inside [low, high], and eta there. low and high lie in ALPHA_RANGE."""
    low = alpha_value(low, "low")
    high = alpha_value(high, "high")
    if high <= low:
        raise TheoryError(f"high = {high!r} must be above low = {low!r}")
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or not 3 <= points <= 1001:
        raise TheoryError(f"points = {points!r} must be a whole number from 3 to 1001")
    grid = np.linspace(low, high, points)
    index = greatest_inside(grid, [abs(conversion_gain(alpha)) for alpha in grid])
    result = optimize.minimize_scalar(lambda alpha: -abs(conversion_gain(alpha)),
                                      bounds=(grid[index - 1], grid[index + 1]), method="bounded",
                                      options={"xatol": 1e-7})
    return float(result.x), conversion_gain(result.x)


def greatest_inside(positions, values):
    """Index of the greatest value, which must not lie at either end."""
    positions = np.asarray(positions, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.shape != positions.shape or values.size < 3:
        raise TheoryError(f"values must be one row of three or more, as long as positions, "
                          f"not {values.shape} against {positions.shape}")
    if not np.all(np.isfinite(values)):
        raise TheoryError("values must be finite")
    index = int(np.argmax(values))
    if index in (0, values.size - 1):
        raise TheoryError(f"the greatest value lies at the edge (position {positions[index]:g}), "
                          f"so there is no peak inside the range")
    return index


# IIP3, Section 2.2

def c32_published(alpha):
    """Equation (12) with equation (9). alpha in ALPHA_RANGE."""
    return cosine_average(f3_published, alpha, 2)


def c36_published(alpha):
    """Equation (13) with equation (9). alpha in ALPHA_RANGE."""
    return cosine_average(f3_published, alpha, 6)


def a3_published(alpha):
    """Equation (14), 3 c32 / 4 + c36 / 4, the single-tone dc product with equation (9). alpha in ALPHA_RANGE."""
    c32, c36 = cosine_averages(f3_published, alpha, [2, 6])
    return float(0.75 * c32 + 0.25 * c36)


def a3_two_tone(alpha):
    """The delta^3 coefficient that a two-tone IM3 near 2 f_LO sees, c32 of the Taylor f3.

    The IM3 tone is 3/4 of this times the tone amplitude cubed, as for a memoryless
    a3 in equation (2). alpha in ALPHA_RANGE.
    """
    return cosine_average(f3_taylor, alpha, 2)


def iip3_published(alpha):
    """Equation (15), normalised to 2 V_T. alpha in ALPHA_RANGE."""
    return math.sqrt(4 / 3 * abs(conversion_gain(alpha) / a3_published(alpha)))


def iip3_two_tone(alpha):
    """Two-tone IIP3 per tone, normalised to 2 V_T. alpha in ALPHA_RANGE."""
    return math.sqrt(4 / 3 * abs(conversion_gain(alpha) / a3_two_tone(alpha)))


def iip3_limiter_published(alpha):
    """The ideal limiter's IIP3 by equation (15) with the factor 3 of equation (9). alpha in ALPHA_RANGE."""
    return alpha_value(alpha) * math.sqrt(8 / 33)


def iip3_limiter_two_tone(alpha):
    """The ideal limiter's two-tone IIP3, from <sgn(alpha cos theta + d) cos 2 theta> = -(2/pi)(s - s^3/2), s = d/alpha.

    alpha in ALPHA_RANGE.
    """
    return alpha_value(alpha) * math.sqrt(8 / 3)


# IIP2 and self-mixing, Section 2.3

def exact_products(alpha, gamma):
    """eta, the one-tone and two-tone IM2 coefficients and the dc at the offset, exact in gamma.

    alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT.
    """
    alpha = alpha_value(alpha)
    gamma = exact_offset(gamma)
    eta = cosine_average(f1, alpha, 2, gamma)
    mean, fourth = cosine_averages(f2, alpha, [0, 4], gamma)
    return {"eta": eta, "a2 published": float(-(mean + fourth) / 2), "a2 two-tone": float(mean),
            "dc": cosine_average(f0, alpha, 0, gamma)}


def a2_published(alpha, gamma):
    """Equation (20) as printed, weighted by cos^2 2 theta. First order in gamma.

    alpha in ALPHA_RANGE, |gamma| in FIRST_ORDER_OFFSETS, and refused where it lies more than FIRST_ORDER_TOLERANCE from
    exact_products, as for every first-order form below.
    """
    alpha = alpha_value(alpha)
    gamma = first_order_offset(gamma)
    mean, fourth = cosine_averages(f2_prime_published, alpha, [0, 4])
    value = float(gamma * (mean + fourth) / 2)
    return held("a2_published", alpha, gamma, value, exact_products(alpha, gamma)["a2 published"])


def a2_two_tone(alpha, gamma):
    """gamma <f2'> with the true derivative, the IM2 at f1 - f2 over the square of the tone amplitude.

    First order in gamma, alpha in ALPHA_RANGE, |gamma| in FIRST_ORDER_OFFSETS. It is refused
    near alpha = 1.3257, where <f2'> is zero.
    """
    alpha = alpha_value(alpha)
    gamma = first_order_offset(gamma)
    value = gamma * cosine_average(f2_prime_taylor, alpha, 0)
    return held("a2_two_tone", alpha, gamma, value, exact_products(alpha, gamma)["a2 two-tone"])


def iip2(name, alpha, gamma, form):
    """|eta / a2| of the form, held against the same ratio exact in gamma."""
    alpha = alpha_value(alpha)
    gamma = first_order_offset(gamma, zero=False)
    function = f2_prime_published if form == "published" else f2_prime_taylor
    mean, fourth = cosine_averages(function, alpha, [0, 4])
    a2 = gamma * (mean + fourth) / 2 if form == "published" else gamma * mean
    exact = exact_products(alpha, gamma)
    if a2 == 0 or exact[f"a2 {form}"] == 0:
        raise TheoryError(f"{name} at alpha = {alpha:g}, gamma = {gamma:g} has no IM2, so no IIP2")
    return held(name, alpha, gamma, abs(conversion_gain(alpha) / a2), abs(exact["eta"] / exact[f"a2 {form}"]))


def iip2_published(alpha, gamma):
    """Equation (21), normalised to 2 V_T.

    First order in gamma, alpha in ALPHA_RANGE, |gamma| in FIRST_ORDER_OFFSETS and not zero.
    """
    return iip2("iip2_published", alpha, gamma, "published")


def iip2_two_tone(alpha, gamma):
    """|eta / a2_two_tone|, normalised to 2 V_T.

    First order in gamma, alpha in ALPHA_RANGE, |gamma| in FIRST_ORDER_OFFSETS and not zero.
    It is refused near alpha = 1.3257, where <f2'> is zero.
    """
    return iip2("iip2_two_tone", alpha, gamma, "two-tone")


def self_mixing_dc_published(alpha, gamma):
    """Output dc from the offset with the LO on and no RF, to first order in gamma (Figure 5).

    Equation (16) as printed integrates f2, whose mean is zero. The dc of Figure 5
    and of the worked example is gamma <f1> = gamma c0. alpha in ALPHA_RANGE, |gamma| in FIRST_ORDER_OFFSETS or zero.
    """
    alpha = alpha_value(alpha)
    gamma = first_order_offset(gamma)
    value = gamma * dc_gain(alpha)
    return held("self_mixing_dc_published", alpha, gamma, value, self_mixing_dc_bench(alpha, gamma))


def self_mixing_dc_bench(alpha, gamma):
    """The same dc exactly in gamma, <tanh(alpha cos theta + gamma)>, as a bench measures it.

    alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT.
    """
    return cosine_average(f0, alpha, 0, gamma)


def self_mixing_beta_published(alpha, gamma):
    """Equivalent RF input level beta of Figure 5, |gamma c0 / eta|.

    First order in gamma, alpha in ALPHA_RANGE, |gamma| in FIRST_ORDER_OFFSETS or zero.
    """
    alpha = alpha_value(alpha)
    gamma = first_order_offset(gamma)
    value = abs(gamma * dc_gain(alpha) / conversion_gain(alpha))
    return held("self_mixing_beta_published", alpha, gamma, value, self_mixing_beta_bench(alpha, gamma))


def self_mixing_beta_bench(alpha, gamma):
    """The measured dc over the conversion gain at the same offset.

    Exact in gamma, alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT.
    """
    exact = exact_products(alpha, gamma)
    if exact["eta"] == 0:
        raise TheoryError(f"the conversion gain at alpha = {alpha:g}, gamma = {gamma:g} is zero, so beta has no value")
    return abs(exact["dc"] / exact["eta"])
