import math
import numbers
from functools import lru_cache

import numpy as np
import sympy
from scipy import optimize

# tone bins of the two-tone grid, as the bench's 30 and 40 MHz on a 10 MHz grid
LOW_TONE, HIGH_TONE = 3, 4
IM2_BIN = HIGH_TONE - LOW_TONE
IM3_BIN = 2 * LOW_TONE - HIGH_TONE
TONE_PHASES = 64

# sweep of the RF level, normalised to 2 V_T
SWEEP_TOP = 0.08
SWEEP_POINTS = 10
SWEEP_DEGREE = 7

# ranges, normalised to 2 V_T, with their reasons in doc/theory.md
ALPHA_RANGE = (0.01, 50.0)
OFFSET_LIMIT = 1.0
FIRST_ORDER_LIMIT = 0.1
IM2_OFFSETS = (1e-4, 1.0)

# memory: no transform takes more than SAMPLE_LIMIT samples of theta, and a level grid
# holds at most LEVEL_LIMIT levels, so the largest array of a call is
# LEVEL_LIMIT x SAMPLE_LIMIT or TONE_PHASES x SAMPLE_LIMIT values (about 1 MB)
SAMPLE_LIMIT = 2048
LEVEL_LIMIT = 2 * SWEEP_POINTS + 1


class SpectralError(ValueError):
    pass


def number(name, value, positive=False, nonzero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SpectralError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SpectralError(f"{name} = {value!r} is not finite")
    if positive and value <= 0:
        raise SpectralError(f"{name} = {value!r} must be positive")
    if nonzero and value == 0:
        raise SpectralError(f"{name} = {value!r} must not be zero")
    return value


def alpha_value(alpha, name="alpha"):
    """alpha as a float inside ALPHA_RANGE, or SpectralError naming the argument and the range."""
    alpha = number(name, alpha, positive=True)
    low, high = ALPHA_RANGE
    if not low <= alpha <= high:
        raise SpectralError(f"{name} = {alpha!r} is outside {low:g} to {high:g}, the range of alpha")
    return alpha


def offset_value(gamma, low=0.0, high=OFFSET_LIMIT, kind="the range of gamma"):
    """gamma with low <= |gamma| <= high, or SpectralError naming the range."""
    gamma = number("gamma", gamma, nonzero=low > 0)
    if not low <= abs(gamma) <= high:
        bounds = f"{low:g} <= |gamma| <= {high:g}" if low > 0 else f"-{high:g} to {high:g}"
        raise SpectralError(f"gamma = {gamma!r} is outside {bounds}, {kind}")
    return gamma


def im2_offset(gamma):
    return offset_value(gamma, *IM2_OFFSETS, kind="the range of the IM2 forms")


def first_order_offset(gamma):
    return offset_value(gamma, high=FIRST_ORDER_LIMIT, kind="the range of the forms first order in gamma")


# series coefficients by sympy

@lru_cache(maxsize=None)
def series_coefficients(order=3):
    """Coefficients of delta^k in tanh(x + delta), as polynomials in t = tanh(x)."""
    x, delta, t = sympy.symbols("x delta t")
    expansion = sympy.series(sympy.tanh(x + delta), delta, 0, order + 1).removeO()
    return tuple(sympy.expand(expansion.coeff(delta, k).subs(sympy.tanh(x), t)) for k in range(order + 1))


@lru_cache(maxsize=None)
def published_factors():
    """Ratios of equations (9) and (18) as printed to the series coefficients they stand for.

    Equation (18) stands for d f2 / dx, taken with d tanh x / dx = 1 - t^2.
    """
    t = sympy.symbols("t")
    coefficients = series_coefficients(3)
    equation_9 = -(1 - t**2) * (1 - 3 * t**2)
    equation_18 = 1 - 4 * t**2 + 3 * t**4
    derivative = sympy.expand(sympy.diff(coefficients[2], t) * (1 - t**2))
    factors = {"equation 9": sympy.cancel(equation_9 / coefficients[3]),
               "equation 18": sympy.cancel(equation_18 / derivative)}
    for name, factor in factors.items():
        if not factor.is_number:
            raise SpectralError(f"{name} is not a constant multiple of its series coefficient: {factor}")
    return {name: int(factor) if factor.is_integer else float(factor) for name, factor in factors.items()}


# sampled output and its spectrum

def phase_count(reach):
    """Samples of theta over one period for tanh(alpha cos theta + ...), reach being the drive's peak.

    The harmonics fall as exp(-k asinh(pi / 2 alpha)), from the poles of tanh. A reach
    that needs more than SAMPLE_LIMIT samples is refused, which bounds the memory of
    every call of this route.
    """
    reach = number("reach", reach, positive=True)
    rate = math.asinh(math.pi / (2 * reach))
    needed = 36 / rate + 32
    if needed > SAMPLE_LIMIT:
        raise SpectralError(f"a drive of peak {reach:g} needs {needed:.0f} samples of theta, "
                            f"more than SAMPLE_LIMIT = {SAMPLE_LIMIT}")
    return 2 ** max(6, math.ceil(math.log2(needed)))


def checked(alpha, gamma):
    return alpha_value(alpha), offset_value(gamma)


def level_grid(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or not 1 <= levels.size <= LEVEL_LIMIT:
        raise SpectralError(f"levels must be one row of 1 to {LEVEL_LIMIT} values, not shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise SpectralError("levels must be finite")
    return levels


def one_tone_dc(alpha, gamma, levels):
    """dc of tanh(alpha cos theta + beta cos 2 theta + gamma) for each beta, from the FFT over theta.

    alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT, at most LEVEL_LIMIT levels.
    """
    alpha, gamma = checked(alpha, gamma)
    levels = level_grid(levels)
    count = phase_count(alpha + abs(gamma) + 2 * float(np.max(np.abs(levels))))
    theta = 2 * np.pi * np.arange(count) / count
    drive = alpha * np.cos(theta) + np.outer(levels, np.cos(2 * theta)) + gamma
    return np.fft.rfft(np.tanh(drive), axis=-1)[:, 0].real / count


def two_tone_bins(alpha, gamma, levels, bins):
    """Cosine amplitudes at the given bins of the baseband output for two equal tones.

    The tones sit at 2 f_LO plus LOW_TONE and HIGH_TONE steps of the slow phase psi,
    and the baseband is the theta-dc of the FFT over theta, taken again over psi.
    alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT, at most LEVEL_LIMIT levels.
    """
    alpha, gamma = checked(alpha, gamma)
    levels = level_grid(levels)
    count = phase_count(alpha + abs(gamma) + 4 * float(np.max(np.abs(levels))))
    theta = 2 * np.pi * np.arange(count) / count
    psi = 2 * np.pi * np.arange(TONE_PHASES) / TONE_PHASES
    rf = np.cos(2 * theta + LOW_TONE * psi[:, None]) + np.cos(2 * theta + HIGH_TONE * psi[:, None])
    carrier = alpha * np.cos(theta) + gamma
    # one level at a time, so that no array holds more than TONE_PHASES x count values
    baseband = np.array([np.fft.rfft(np.tanh(carrier + level * rf), axis=-1)[:, 0].real / count
                         for level in levels])
    spectrum = np.fft.rfft(baseband, axis=-1) / TONE_PHASES
    return 2 * spectrum[:, bins].real


def power_fit(levels, values, powers):
    """Least-squares coefficients of values = sum c_p level^p over the given powers."""
    scale = float(np.max(np.abs(levels)))
    basis = np.power.outer(np.asarray(levels) / scale, powers)
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return coefficients / scale ** np.asarray(powers, dtype=float)


def sweep():
    return SWEEP_TOP * np.arange(1, SWEEP_POINTS + 1) / SWEEP_POINTS


def one_tone_coefficients(alpha, gamma=0.0):
    """Fitted coefficients of beta, beta^2 and on to beta^(SWEEP_DEGREE + 1) in the dc for one tone at 2 f_LO.

    alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT.
    """
    alpha, gamma = checked(alpha, gamma)
    levels = np.concatenate([-sweep()[::-1], sweep()])
    dc = one_tone_dc(alpha, gamma, np.concatenate([[0.0], levels]))
    return power_fit(levels, dc[1:] - dc[0], np.arange(1, SWEEP_DEGREE + 2)).tolist()


def two_tone_coefficients(alpha, gamma=0.0):
    """Per-tone coefficients of the fundamental, the IM2 at f1 - f2 and the IM3 at 2 f1 - f2.

    The fundamental is returned as the coefficient of b, the IM2 of b^2 and the IM3 of
    b^3, where b is the amplitude of each tone. alpha in ALPHA_RANGE, |gamma| up to
    OFFSET_LIMIT, but the IM2 has the relative error that IM2_OFFSETS guards against.
    """
    alpha, gamma = checked(alpha, gamma)
    levels = sweep()
    powers = np.arange(1, SWEEP_DEGREE + 2)
    amplitudes = two_tone_bins(alpha, gamma, levels, [LOW_TONE, IM2_BIN, IM3_BIN])
    fundamental, im2, im3 = (power_fit(levels, amplitudes[:, column], powers) for column in range(3))
    return {"fundamental": float(fundamental[0]), "im2": float(im2[1]), "im3": float(im3[2])}


# the quantities of Section 2 of "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers"

def conversion_gain(alpha, gamma=0.0):
    """eta, the slope of the one-tone dc at beta = 0. alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT."""
    return one_tone_coefficients(alpha, gamma)[0]


def a3_one_tone(alpha):
    """beta^3 coefficient of the one-tone dc, which holds both c32 and c36. alpha in ALPHA_RANGE."""
    return one_tone_coefficients(alpha)[2]


def a3_published(alpha):
    """Equation (14) by this route, the one-tone coefficient times the factor of equation (9). alpha in ALPHA_RANGE."""
    return published_factors()["equation 9"] * a3_one_tone(alpha)


def a3_two_tone(alpha):
    """IM3 over 3/4 b^3, so that equation (2) gives the two-tone IIP3. alpha in ALPHA_RANGE."""
    return two_tone_coefficients(alpha)["im3"] * 4 / 3


def iip3_published(alpha):
    """Equation (15) by this route. alpha in ALPHA_RANGE."""
    return math.sqrt(4 / 3 * abs(conversion_gain(alpha) / a3_published(alpha)))


def iip3_two_tone(alpha):
    """Two-tone IIP3 per tone. alpha in ALPHA_RANGE."""
    coefficients = two_tone_coefficients(alpha)
    return math.sqrt(abs(coefficients["fundamental"] / coefficients["im3"]))


def a2_published(alpha, gamma):
    """Equation (20) by this route, the one-tone beta^2 coefficient times the factor of equation (18).

    alpha in ALPHA_RANGE, |gamma| in IM2_OFFSETS, because the IM2 is fitted with an error that does not
    scale with gamma, as for both IIP2 forms.
    """
    gamma = im2_offset(gamma)
    return published_factors()["equation 18"] * one_tone_coefficients(alpha, gamma)[1]


def iip2_published(alpha, gamma):
    """Equation (21) by this route, exact in gamma. alpha in ALPHA_RANGE, |gamma| in IM2_OFFSETS."""
    gamma = im2_offset(gamma)
    coefficients = one_tone_coefficients(alpha, gamma)
    return ratio("iip2_published", alpha, gamma, coefficients[0], published_factors()["equation 18"] * coefficients[1])


def iip2_two_tone(alpha, gamma):
    """Two-tone IIP2, exact in gamma. alpha in ALPHA_RANGE, |gamma| in IM2_OFFSETS."""
    gamma = im2_offset(gamma)
    coefficients = two_tone_coefficients(alpha, gamma)
    return ratio("iip2_two_tone", alpha, gamma, coefficients["fundamental"], coefficients["im2"])


def ratio(name, alpha, gamma, top, bottom):
    if bottom == 0:
        raise SpectralError(f"{name} at alpha = {alpha:g}, gamma = {gamma:g} divides by zero")
    return abs(top / bottom)


def self_mixing_dc_bench(alpha, gamma):
    """dc with the LO on and no RF. alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT."""
    alpha, gamma = checked(alpha, gamma)
    return float(one_tone_dc(alpha, gamma, [0.0])[0])


def dc_gain(alpha):
    """Slope of the dc with the offset at gamma = 0, fitted over a sweep of gamma. alpha in ALPHA_RANGE."""
    alpha, _ = checked(alpha, 0.0)
    offsets = np.concatenate([-sweep()[::-1], sweep()])
    values = [one_tone_dc(alpha, offset, [0.0])[0] for offset in offsets]
    return float(power_fit(offsets, values, np.arange(1, SWEEP_DEGREE + 2, 2))[0])


def self_mixing_dc_published(alpha, gamma):
    """gamma c0, first order in gamma. alpha in ALPHA_RANGE, |gamma| up to FIRST_ORDER_LIMIT."""
    return first_order_offset(gamma) * dc_gain(alpha)


def self_mixing_beta_published(alpha, gamma):
    """|gamma c0 / eta|, first order in gamma. alpha in ALPHA_RANGE, |gamma| up to FIRST_ORDER_LIMIT."""
    gamma = first_order_offset(gamma)
    return ratio("self_mixing_beta_published", alpha, gamma, self_mixing_dc_published(alpha, gamma),
                 conversion_gain(alpha))


def self_mixing_beta_bench(alpha, gamma):
    """The dc over eta at the same offset, exact in gamma. alpha in ALPHA_RANGE, |gamma| up to OFFSET_LIMIT."""
    return ratio("self_mixing_beta_bench", alpha, gamma, self_mixing_dc_bench(alpha, gamma),
                 conversion_gain(alpha, gamma))


def gain_peak(low=1.0, high=3.0):
    """alpha of the largest |eta| inside (low, high), which must not be at either end.

    low and high lie in ALPHA_RANGE.
    """
    low = alpha_value(low, "low")
    high = alpha_value(high, "high")
    if high <= low:
        raise SpectralError(f"high = {high!r} must be above low = {low!r}")
    result = optimize.minimize_scalar(lambda alpha: -abs(conversion_gain(alpha)), bounds=(low, high),
                                      method="bounded", options={"xatol": 1e-6})
    margin = 1e-3 * (high - low)
    if not low + margin < result.x < high - margin:
        raise SpectralError(f"the greatest |eta| lies at the edge (alpha = {result.x:g}), "
                            f"so there is no peak inside the range")
    return float(result.x), conversion_gain(result.x)


# envelopes of modulated noise, equation (A.6) by FFT

def envelope_coefficients(samples):
    """Fourier coefficients c_0 to c_{N/2} of a real envelope sampled at N equal steps over one period.

    N is at most SAMPLE_LIMIT.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not 4 <= samples.size <= SAMPLE_LIMIT:
        raise SpectralError(f"samples must be one row of four or more and at most {SAMPLE_LIMIT}, "
                            f"not shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise SpectralError("samples must be finite")
    return np.fft.rfft(samples) / samples.size


def folding_sum(samples):
    """sum over all n of |c_n|^2, the whole of equation (A.9) for the sampled envelope."""
    coefficients = np.abs(envelope_coefficients(samples)) ** 2
    twice = np.full(coefficients.size, 2.0)
    twice[0] = 1.0
    if len(samples) % 2 == 0:
        twice[-1] = 1.0
    return float(np.sum(twice * coefficients))
