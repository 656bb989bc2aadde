import math
from functools import lru_cache

import numpy as np
from scipy import optimize

from . import theory
from .theory import BOLTZMANN, CHARGE, TheoryError

ROOM = 300.15
SECTION_TOLERANCE = 1e-5
HARMONIC_LIMIT = theory.HARMONIC_LIMIT


class NoiseError(TheoryError):
    pass


def number(name, value, positive=False):
    try:
        return theory.number(name, value, positive=positive)
    except TheoryError as error:
        raise NoiseError(str(error)) from None


def alpha_value(alpha):
    """alpha inside theory.ALPHA_RANGE, or NoiseError."""
    try:
        return theory.alpha_value(alpha)
    except TheoryError as error:
        raise NoiseError(str(error)) from None


def lo_amplitude_value(lo_amplitude, temperature, name="lo_amplitude"):
    """An LO amplitude in volts whose alpha at the temperature lies in theory.ALPHA_RANGE, or NoiseError."""
    amplitude = number(name, lo_amplitude, positive=True)
    scale = 2 * theory.thermal_voltage(number("temperature", temperature, positive=True))
    low, high = theory.ALPHA_RANGE
    if not low <= amplitude / scale <= high:
        raise NoiseError(f"{name} = {lo_amplitude!r} V is alpha = {amplitude / scale:.4g} at {temperature:g} K, "
                         f"outside {low:g} to {high:g}, the range of alpha "
                         f"({low * scale * 1e3:.3g} mV to {high * scale:.3g} V)")
    return amplitude


def half_argument(v_lo, temperature):
    return np.asarray(v_lo, dtype=float) / (2 * theory.thermal_voltage(temperature))


def sech(u):
    return 1 / np.cosh(np.minimum(np.abs(u), 700.0))


# envelopes of the paper's model, Sections 3.2 to 3.4 of theory.PAPER, in A/sqrt(Hz)
# for the instantaneous LO voltage v_lo, with alpha_F = 1

def paper_shot_envelope(v_lo, quiescent_current, current_gain=100.0, temperature=ROOM):
    """Square root of equation (26), the collector shot noise at the output."""
    current = number("quiescent_current", quiescent_current, positive=True)
    beta = number("current_gain", current_gain, positive=True)
    # sech^2(u) cosh(2u) is written as 2 - sech^2(u) to avoid an overflow at large v_lo
    square = sech(half_argument(v_lo, temperature)) ** 2
    return np.sqrt(CHARGE * current * (square * (4 * beta + 2 * beta**2) + 2) / (1 + beta) ** 2)


def paper_shot_envelope_ideal(v_lo, quiescent_current, temperature=ROOM):
    """Square root of equation (27), equation (26) for a large current gain."""
    current = number("quiescent_current", quiescent_current, positive=True)
    return math.sqrt(2 * CHARGE * current) * sech(half_argument(v_lo, temperature))


def paper_base_resistance_envelope(v_lo, quiescent_current, base_resistance, temperature=ROOM):
    """Square root of equation (29), the thermal noise of both base resistances at the output."""
    current = number("quiescent_current", quiescent_current, positive=True)
    resistance = number("base_resistance", base_resistance, positive=True)
    scale = math.sqrt(2 * CHARGE * resistance / theory.thermal_voltage(temperature)) * current
    return scale * sech(half_argument(v_lo, temperature)) ** 2


def paper_tail_envelope(v_lo, tail_density, temperature=ROOM):
    """Equation (31) as an envelope, signed as tanh in equation (30). tail_density is in A^2/Hz."""
    density = number("tail_density", tail_density)
    if density < 0:
        raise NoiseError(f"tail_density = {tail_density!r} must not be negative")
    return math.sqrt(density) * np.tanh(half_argument(v_lo, temperature))


# folding of an amplitude-modulated white noise, equations (25) and (A.9)

def fourier_coefficients(envelope, alpha, count):
    """c_0 to c_{count-1} of equation (A.6) for the envelope at x = alpha cos(theta).

    envelope takes the normalised LO x = v_lo / 2 V_T. The envelope must be even in theta,
    as every envelope of an LO of the form alpha cos(theta) is, so c_-n = c_n. alpha lies
    in theory.ALPHA_RANGE, as for every function here that takes alpha, and count is at
    most HARMONIC_LIMIT + 1.
    """
    alpha = alpha_value(alpha)
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= HARMONIC_LIMIT + 1:
        raise NoiseError(f"count = {count!r} must be a whole number from 1 to {HARMONIC_LIMIT + 1}")
    return theory.cosine_averages(envelope, alpha, range(count))


def folding_sum(envelope, alpha, tolerance=SECTION_TOLERANCE):
    """sigma^2 sum |c_n|^2 of equation (A.9) and the last harmonic taken.

    The sum runs over n = 0, +-1, +-2 and on, and stops when the last two harmonics
    added less than tolerance of the sum (Section 3.5). Two harmonics are used because
    an envelope that is even in the LO voltage has no odd harmonics. alpha in
    theory.ALPHA_RANGE, and at most HARMONIC_LIMIT harmonics.
    """
    alpha = alpha_value(alpha)
    tolerance = number("tolerance", tolerance, positive=True)
    count = 32 + 8 * math.ceil(alpha)
    while count <= HARMONIC_LIMIT:
        terms = fourier_coefficients(envelope, alpha, count) ** 2
        terms[1:] *= 2
        if not np.all(np.isfinite(terms)):
            raise NoiseError(f"the envelope is not finite at alpha = {alpha:g}")
        total = np.cumsum(terms)
        pairs = terms[1:] + terms[:-1]
        stop = np.nonzero(pairs[1:] <= tolerance * total[2:])[0]
        if stop.size:
            last = int(stop[0]) + 2
            return float(total[last]), last
        count *= 2
    raise NoiseError(f"the folding sum did not reach a relative step of {tolerance:g} "
                     f"within {HARMONIC_LIMIT} harmonics")


def mean_square(envelope, alpha):
    """Mean of the squared envelope over one period, the full sum of equation (A.9) by Parseval.

    alpha in theory.ALPHA_RANGE.
    """
    alpha = alpha_value(alpha)
    return float(theory.cosine_averages(lambda x: envelope(x) ** 2, alpha, [0])[0])


# output noise, V_neq and NF of the paper's model, Sections 3.5 and 3.6

@lru_cache(maxsize=4096)
def paper_universal_shot(lo_amplitude, current_gain, temperature, tolerance):
    """Folded shot noise for I_Q = 1 A, and the last harmonic. The density scales with I_Q.

    lo_amplitude within theory.ALPHA_RANGE at the temperature.
    """
    lo_amplitude = lo_amplitude_value(lo_amplitude, temperature)
    scale = 2 * theory.thermal_voltage(temperature)
    return folding_sum(lambda x: paper_shot_envelope(x * scale, 1.0, current_gain, temperature),
                       lo_amplitude / scale, tolerance)


@lru_cache(maxsize=4096)
def paper_universal_base_resistance(lo_amplitude, temperature, tolerance):
    """Folded base-resistance noise for I_Q = 1 A and r_b = 1 ohm. The density scales with I_Q^2 r_b.

    lo_amplitude within theory.ALPHA_RANGE at the temperature.
    """
    lo_amplitude = lo_amplitude_value(lo_amplitude, temperature)
    scale = 2 * theory.thermal_voltage(temperature)
    return folding_sum(lambda x: paper_base_resistance_envelope(x * scale, 1.0, 1.0, temperature),
                       lo_amplitude / scale, tolerance)


@lru_cache(maxsize=4096)
def universal_transconductance(lo_amplitude, temperature, tolerance):
    """Folded sech^2(v_lo / 2 V_T), the transconductance envelope over I_Q / 2 V_T.

    lo_amplitude within theory.ALPHA_RANGE at the temperature.
    """
    lo_amplitude = lo_amplitude_value(lo_amplitude, temperature)
    scale = 2 * theory.thermal_voltage(temperature)
    return folding_sum(lambda x: sech(x) ** 2, lo_amplitude / scale, tolerance)[0]


def paper_output_noise(lo_amplitude, quiescent_current, base_resistance, current_gain=100.0,
                       tail_density=0.0, temperature=ROOM, tolerance=SECTION_TOLERANCE):
    """Output noise densities in A^2/Hz of each source and their total, folded by equation (A.9).

    The folded shot and base-resistance noise are taken from the universal curves of
    Section 3.5, which scale with I_Q and with I_Q^2 r_b. lo_amplitude within
    theory.ALPHA_RANGE at the temperature.
    """
    temperature = number("temperature", temperature, positive=True)
    amplitude = lo_amplitude_value(lo_amplitude, temperature)
    current = number("quiescent_current", quiescent_current, positive=True)
    resistance = number("base_resistance", base_resistance, positive=True)
    gain = number("current_gain", current_gain, positive=True)
    tolerance = number("tolerance", tolerance, positive=True)
    shot, shot_harmonics = paper_universal_shot(amplitude, gain, temperature, tolerance)
    thermal, thermal_harmonics = paper_universal_base_resistance(amplitude, temperature, tolerance)
    result = {"shot": shot * current, "shot_harmonics": shot_harmonics,
              "base_resistance": thermal * current**2 * resistance, "base_resistance_harmonics": thermal_harmonics}
    if number("tail_density", tail_density) > 0:
        scale = 2 * theory.thermal_voltage(temperature)
        result["tail"], result["tail_harmonics"] = folding_sum(
            lambda x: paper_tail_envelope(x * scale, tail_density, temperature), amplitude / scale, tolerance)
    result["total"] = sum(result[name] for name in ("shot", "base_resistance", "tail") if name in result)
    return result


def conversion_transconductance(lo_amplitude, quiescent_current, temperature=ROOM):
    """|eta| I_Q / 2 V_T, the baseband current over the RF voltage.

    lo_amplitude within theory.ALPHA_RANGE at the temperature.
    """
    scale = 2 * theory.thermal_voltage(number("temperature", temperature, positive=True))
    alpha = lo_amplitude_value(lo_amplitude, temperature) / scale
    return abs(theory.conversion_gain(alpha)) * number("quiescent_current", quiescent_current, positive=True) / scale


def paper_equivalent_input_noise(output_density, lo_amplitude, quiescent_current, temperature=ROOM):
    """V_neq^2 of equation (32) in V^2/Hz. lo_amplitude within theory.ALPHA_RANGE at the temperature."""
    density = number("output_density", output_density)
    if density < 0:
        raise NoiseError(f"output_density = {output_density!r} must not be negative")
    return density / conversion_transconductance(lo_amplitude, quiescent_current, temperature) ** 2


def nf_one_sideband(equivalent_noise, source_resistance=50.0, temperature=ROOM):
    """Equation (33) in dB, with the source's noise in one sideband."""
    noise = number("equivalent_noise", equivalent_noise)
    if noise < 0:
        raise NoiseError(f"equivalent_noise = {equivalent_noise!r} must not be negative")
    source = 4 * BOLTZMANN * number("temperature", temperature, positive=True) * number(
        "source_resistance", source_resistance, positive=True)
    return 10 * math.log10(1 + noise / source)


def nf_dsb(added_density, lo_amplitude, quiescent_current, source_resistance=50.0, temperature=ROOM,
           source_bands="all"):
    """DSB NF in dB, S_out / (2 G^2 4kT R_S), with the source in series with the pair's input.

    source_bands "all" folds the source's white noise through every harmonic of the
    transconductance envelope, and the part outside the two signal sidebands counts as
    added noise. "signal" puts the source's noise in the two signal sidebands only, as
    when a network ahead of the pair removes it elsewhere. lo_amplitude within theory.ALPHA_RANGE
    at the temperature.
    """
    density = number("added_density", added_density)
    if density < 0:
        raise NoiseError(f"added_density = {added_density!r} must not be negative")
    source = 4 * BOLTZMANN * number("temperature", temperature, positive=True) * number(
        "source_resistance", source_resistance, positive=True)
    gain = conversion_transconductance(lo_amplitude, quiescent_current, temperature)
    if source_bands == "signal":
        folded = 2 * gain**2
    elif source_bands == "all":
        scale = 2 * theory.thermal_voltage(temperature)
        folded = (quiescent_current / scale) ** 2 * universal_transconductance(
            float(lo_amplitude), float(temperature), SECTION_TOLERANCE)
    else:
        raise NoiseError(f"source_bands = {source_bands!r} must be 'all' or 'signal'")
    return 10 * math.log10((density + source * folded) / (2 * gain**2 * source))


def paper_noise_figure(lo_amplitude, quiescent_current, base_resistance, source_resistance=50.0,
                       current_gain=100.0, tail_density=0.0, temperature=ROOM):
    """V_neq and NF of the paper's model at one LO amplitude, in both definitions.

    lo_amplitude within theory.ALPHA_RANGE at the temperature.
    """
    noise = paper_output_noise(lo_amplitude, quiescent_current, base_resistance, current_gain,
                               tail_density, temperature)
    equivalent = paper_equivalent_input_noise(noise["total"], lo_amplitude, quiescent_current, temperature)
    return {
        "v_neq": math.sqrt(equivalent),
        "nf_one_sideband": nf_one_sideband(equivalent, source_resistance, temperature),
        "nf_dsb": nf_dsb(noise["total"], lo_amplitude, quiescent_current, source_resistance, temperature),
        "nf_dsb_signal_bands": nf_dsb(noise["total"], lo_amplitude, quiescent_current, source_resistance,
                                      temperature, source_bands="signal"),
        **noise,
    }


def paper_least_nf(quiescent_current, base_resistance, low=0.05, high=0.5, points=19, **options):
    """LO amplitude in volts of the least NF of equation (33) inside [low, high], and that NF.

    low and high within theory.ALPHA_RANGE at the temperature.
    """
    temperature = options.get("temperature", ROOM)
    low = lo_amplitude_value(low, temperature, "low")
    high = lo_amplitude_value(high, temperature, "high")
    if high <= low:
        raise NoiseError(f"high = {high!r} must be above low = {low!r}")

    def figure(amplitude):
        return paper_noise_figure(amplitude, quiescent_current, base_resistance, **options)["nf_one_sideband"]

    grid = np.geomspace(low, high, points)
    try:
        index = theory.greatest_inside(grid, [-figure(amplitude) for amplitude in grid])
    except TheoryError as error:
        raise NoiseError(str(error).replace("greatest value", "least NF")) from None
    result = optimize.minimize_scalar(figure, bounds=(grid[index - 1], grid[index + 1]), method="bounded",
                                      options={"xatol": 1e-5})
    return float(result.x), float(result.fun)
