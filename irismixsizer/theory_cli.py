import datetime
import math
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from . import __version__, made, noise, spectral, theory

EXAMPLE_GAMMA = 0.01
IIP2_ALPHA = 2.0
SELF_MIXING_ALPHA = 3.0
IIP3_ALPHA = 2.1
PAPER_IIP3_DBM = -9.0
# -6 dBm of LO into 25 ohm (Section 4.4)
IIP3_LO_DBM = -6.0
FIGURE_ALPHAS = (1.0, 2.0, 3.0, 5.0, 10.0)
NOISE_CURRENTS = (0.1e-3, 0.5e-3, 1e-3, 2e-3, 5e-3)
BASE_RESISTANCE = 50.0
SAMPLES = 1024
TABLE_ALPHAS = (0.1, 0.3, 0.5, 1.0, 1.5, 1.93, 2.0, 2.1, 2.5, 3.0, 5.0, 7.0, 10.0)


PACKAGE = Path(__file__).resolve().parent


class FiguresError(Exception):
    pass


def writable_folder(folder):
    """Create folder and write a scratch file in it, or FiguresError naming the folder."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise FiguresError(f"cannot write the figures to {folder}: {error.strerror or error}") from None
    return folder


def per_call(function, *args, repeat):
    function(*args)
    start = time.perf_counter()
    for _ in range(repeat):
        function(*args)
    return (time.perf_counter() - start) / repeat


def line(label, *cells, width=16):
    print(f"  {label:<40}" + "".join(f"{cell:>{width}}" for cell in cells))


# printed sections

def gain_peak_section():
    alpha, eta = theory.gain_peak()
    fft_alpha, fft_eta = spectral.gain_peak()
    print("gain peak, equation (11), with 2 V_T = 52 mV (published: alpha = 1.93, 100.3 mV, -9.97 dBm into 50 ohm)")
    line("", "quadrature", "FFT")
    line("alpha", f"{alpha:.4f}", f"{fft_alpha:.4f}")
    line("eta", f"{eta:.5f}", f"{fft_eta:.5f}")
    line("LO amplitude", f"{theory.volts(alpha) * 1e3:.1f} mV", f"{theory.volts(fft_alpha) * 1e3:.1f} mV")
    line("LO level into 50 ohm", f"{theory.dbm(theory.volts(alpha)):+.2f} dBm",
         f"{theory.dbm(theory.volts(fft_alpha)):+.2f} dBm")
    line("LO at the published alpha = 1.93", f"{theory.volts(1.93) * 1e3:.1f} mV",
         f"{theory.dbm(theory.volts(1.93)):+.2f} dBm")
    room = theory.volts(alpha, theory.thermal_voltage(noise.ROOM))
    line("LO amplitude at 27 C", f"{room * 1e3:.1f} mV")
    line("LO level at 27 C into 50 ohm", f"{theory.dbm(room):+.2f} dBm")
    return {"alpha": alpha, "eta": eta, "fft_alpha": fft_alpha}


def example_rows():
    gamma = EXAMPLE_GAMMA
    rows = []
    iip2 = {"published": (theory.iip2_published(IIP2_ALPHA, gamma), spectral.iip2_published(IIP2_ALPHA, gamma)),
            "two-tone": (theory.iip2_two_tone(IIP2_ALPHA, gamma), spectral.iip2_two_tone(IIP2_ALPHA, gamma))}
    beta = {"published": (theory.self_mixing_beta_published(SELF_MIXING_ALPHA, gamma),
                          spectral.self_mixing_beta_published(SELF_MIXING_ALPHA, gamma)),
            "bench": (theory.self_mixing_beta_bench(SELF_MIXING_ALPHA, gamma),
                      spectral.self_mixing_beta_bench(SELF_MIXING_ALPHA, gamma))}
    iip2_name = "IIP2, alpha = 2, gamma = 0.01"
    beta_name = "self-mixing beta, alpha = 3, gamma = 0.01"
    for quantity, forms, published, unit, convert in (
            (iip2_name, iip2, 312, "2 V_T", float),
            (iip2_name, iip2, 16.2, "V", theory.volts),
            (iip2_name, iip2, 34.2, "dBm into 50 ohm", lambda value: theory.dbm(theory.volts(value))),
            (beta_name, beta, 0.0127, "2 V_T", float),
            (beta_name, beta, 0.66, "mV", lambda value: theory.volts(value) * 1e3),
            (beta_name, beta, -54, "dBm into 50 ohm", lambda value: theory.dbm(theory.volts(value)))):
        for form, (quadrature, fft) in forms.items():
            rows.append({"quantity": quantity, "unit": unit, "form": form, "published": published,
                         "quadrature": convert(quadrature), "fft": convert(fft)})
    return rows


def examples_section(rows):
    print("worked examples of Section 2.3, with 2 V_T = 52 mV")
    line("", "published", "form", "quadrature", "FFT")
    heading = None
    for row in rows:
        if row["quantity"] != heading:
            heading = row["quantity"]
            print(f"  {heading}")
        line(f"  {row['unit']}", f"{row['published']:g}", row["form"], f"{row['quadrature']:.5g}", f"{row['fft']:.5g}")


def iip3_section():
    lo_peak = math.sqrt(2 * 25 * 10 ** (IIP3_LO_DBM / 10) * 1e-3)
    lo_alpha = lo_peak / (2 * theory.PAPER_THERMAL_VOLTAGE)
    print("IIP3 of Section 4.4, one pair, with 2 V_T = 52 mV (published: -9.0 dBm at alpha = 2.1)")
    line("", "2 V_T", "peak", "dBm, 50 ohm", "dBm, 25 ohm", "FFT, 2 V_T")
    candidates = []
    for alpha in (IIP3_ALPHA, lo_alpha):
        for form, quadrature, fft in (("published", theory.iip3_published, spectral.iip3_published),
                                      ("two-tone", theory.iip3_two_tone, spectral.iip3_two_tone)):
            value = quadrature(alpha)
            peak = theory.volts(value)
            line(f"{form}, alpha = {alpha:.3f}", f"{value:.4f}", f"{peak * 1e3:.1f} mV", f"{theory.dbm(peak, 50):+.2f}",
                 f"{theory.dbm(peak, 25):+.2f}", f"{fft(alpha):.4f}")
            for resistance in (50, 25):
                level = theory.dbm(peak, resistance)
                candidates.append((abs(level - PAPER_IIP3_DBM), form, resistance, alpha, level))
    miss, form, resistance, alpha, level = min(candidates)
    print(f"  alpha = {lo_alpha:.3f} is the -6 dBm LO of Section 4.4 into 25 ohm.")
    print(f"  The published -9.0 dBm is reproduced within {miss:.2f} dB by the {form} form with the peak voltage "
          f"taken into {resistance} ohm ({level:+.2f} dBm at alpha = {alpha:.3f}).")
    print(f"  The 50 ohm convention of the LO level and of IIP2 gives "
          f"{theory.dbm(theory.volts(theory.iip3_published(IIP3_ALPHA)), 50):+.2f} dBm in the published form and "
          f"{theory.dbm(theory.volts(theory.iip3_two_tone(IIP3_ALPHA)), 50):+.2f} dBm in the two-tone form at alpha = 2.1.")
    return {"form": form, "resistance": resistance, "alpha": alpha, "level": level, "miss": miss}


def timing_section():
    print("time of one call at one point")
    line("", "quadrature", "FFT", "FFT/quadrature")
    timings = {}
    for label, quadrature, fft, args in (
            ("eta, alpha = 2", theory.conversion_gain, spectral.conversion_gain, (2.0,)),
            ("two-tone IIP3, alpha = 2", theory.iip3_two_tone, spectral.iip3_two_tone, (2.0,)),
            ("two-tone IIP2, alpha = 2, gamma = 0.01", theory.iip2_two_tone, spectral.iip2_two_tone, (2.0, 0.01))):
        fast = per_call(quadrature, *args, repeat=400)
        slow = per_call(fft, *args, repeat=10)
        timings[label] = (fast, slow)
        line(label, f"{fast * 1e6:.1f} us", f"{slow * 1e6:.0f} us", f"{slow / fast:.0f}")
    return timings


# figures and tables

def noise_envelopes(current):
    return {"shot, (26)": lambda v: noise.paper_shot_envelope(v, current),
            "base resistance, (29)": lambda v: noise.paper_base_resistance_envelope(v, current, BASE_RESISTANCE)}


def fft_folded(envelope, amplitude):
    theta = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    return spectral.folding_sum(envelope(amplitude * np.cos(theta)))


def fft_nf_one_sideband(amplitude, current):
    density = sum(fft_folded(envelope, amplitude) for envelope in noise_envelopes(current).values())
    scale = 2 * theory.thermal_voltage(noise.ROOM)
    gain = abs(spectral.conversion_gain(amplitude / scale)) * current / scale
    return 10 * math.log10(1 + density / gain**2 / (4 * theory.BOLTZMANN * noise.ROOM * 50.0))


def curves_table():
    import pandas

    gamma = EXAMPLE_GAMMA
    rows = []
    for alpha in TABLE_ALPHAS:
        rows.append({
            "alpha": alpha,
            "eta quadrature": theory.conversion_gain(alpha), "eta FFT": spectral.conversion_gain(alpha),
            "c0 quadrature": theory.dc_gain(alpha), "c0 FFT": spectral.dc_gain(alpha),
            "IIP3 published quadrature": theory.iip3_published(alpha), "IIP3 published FFT": spectral.iip3_published(alpha),
            "IIP3 two-tone quadrature": theory.iip3_two_tone(alpha), "IIP3 two-tone FFT": spectral.iip3_two_tone(alpha),
            "IIP2 published quadrature": theory.iip2_published(alpha, gamma),
            "IIP2 published FFT": spectral.iip2_published(alpha, gamma),
            "IIP2 two-tone quadrature": theory.iip2_two_tone(alpha, gamma),
            "IIP2 two-tone FFT": spectral.iip2_two_tone(alpha, gamma),
        })
    return pandas.DataFrame(rows)


def write_table(path, frame, made_by):
    try:
        with open(path, "w") as handle:
            handle.write(f"# {made_by}\n")
            frame.to_csv(handle, index=False, float_format="%.9g")
    except OSError as error:
        raise FiguresError(f"cannot write {path}: {error.strerror or error}") from None


def write_figures(folder, made_by, rows, peak):
    import matplotlib

    matplotlib.use("Agg")
    import pandas
    from matplotlib import pyplot

    writable_folder(folder)
    written = []

    def save(figure, name, title, place):
        axes = figure.axes[0]
        axes.set_title(title, fontsize=9)
        axes.grid(True, alpha=0.3)
        # a fixed place, because "best" searches every drawn point and is slow
        axes.legend(fontsize=7, loc=place)
        figure.text(0.01, 0.01, made_by, fontsize=6, color="0.35")
        figure.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.17)
        path = folder / name
        try:
            figure.savefig(path, dpi=80, metadata={"Description": made_by})
        except OSError as error:
            raise FiguresError(f"cannot write {path}: {error.strerror or error}") from None
        finally:
            pyplot.close(figure)
        written.append(path)

    dense = np.geomspace(0.1, 10, 120)
    sparse = np.geomspace(0.1, 10, 13)

    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.loglog(dense, [abs(theory.conversion_gain(alpha)) for alpha in dense], label="quadrature")
    axes.loglog(sparse, [abs(spectral.conversion_gain(alpha)) for alpha in sparse], "o", mfc="none", label="FFT")
    axes.loglog(dense[dense < 1.2], dense[dense < 1.2] ** 2 / 4, ":", label="alpha^2 / 4")
    axes.loglog(dense[dense > 3], 2 / (np.pi * dense[dense > 3]), ":", label="2 / (pi alpha), limiter")
    axes.axvline(peak["alpha"], color="0.5", lw=0.8)
    axes.set_xlabel("normalised LO amplitude alpha")
    axes.set_ylabel("|eta|")
    save(figure, "fig2_conversion_gain.png", f"Figure 2: conversion gain, peak at alpha = {peak['alpha']:.3f}", "lower center")

    dense = np.geomspace(0.3, 10, 100)
    sparse = np.geomspace(0.3, 10, 11)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for form, quadrature, fft, limiter in (
            ("published (15)", theory.iip3_published, spectral.iip3_published, theory.iip3_limiter_published),
            ("two-tone", theory.iip3_two_tone, spectral.iip3_two_tone, theory.iip3_limiter_two_tone)):
        drawn = axes.loglog(dense, [quadrature(alpha) for alpha in dense], label=f"{form}, quadrature")[0]
        axes.loglog(sparse, [fft(alpha) for alpha in sparse], "o", mfc="none", color=drawn.get_color(),
                    label=f"{form}, FFT")
        axes.loglog(dense, [limiter(alpha) for alpha in dense], ":", color=drawn.get_color(),
                    label=f"{form}, ideal limiter")
    axes.set_xlabel("normalised LO amplitude alpha")
    axes.set_ylabel("IIP3 / 2 V_T")
    save(figure, "fig3_iip3.png", "Figure 3: normalised IIP3", "upper left")

    offsets = np.geomspace(1e-3, 0.1, 30)
    marks = np.array([1e-3, 3e-3, 0.01, 0.03, 0.05])
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for alpha in FIGURE_ALPHAS:
        drawn = axes.loglog(offsets, [theory.iip2_published(alpha, gamma) for gamma in offsets],
                            label=f"alpha = {alpha:g}")[0]
        axes.loglog(marks, [spectral.iip2_published(alpha, gamma) for gamma in marks], "o", mfc="none",
                    color=drawn.get_color())
        axes.loglog(offsets, [theory.iip2_two_tone(alpha, gamma) for gamma in offsets], "--", color=drawn.get_color())
        axes.loglog(marks, [spectral.iip2_two_tone(alpha, gamma) for gamma in marks], "s", mfc="none",
                    color=drawn.get_color())
    axes.plot([], [], "k-", label="published (21), quadrature")
    axes.plot([], [], "ko", mfc="none", label="published, FFT")
    axes.plot([], [], "k--", label="two-tone, quadrature")
    axes.plot([], [], "ks", mfc="none", label="two-tone, FFT")
    axes.set_xlabel("offset gamma")
    axes.set_ylabel("IIP2 / 2 V_T")
    save(figure, "fig4_iip2.png", "Figure 4: IIP2 against the pair offset", "upper right")

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for alpha in FIGURE_ALPHAS:
        drawn = axes.loglog(offsets, [theory.self_mixing_beta_published(alpha, gamma) for gamma in offsets],
                            label=f"alpha = {alpha:g}")[0]
        axes.loglog(marks, [spectral.self_mixing_beta_bench(alpha, gamma) for gamma in marks], "o", mfc="none",
                    color=drawn.get_color())
    axes.loglog(offsets, offsets, "k:", label="beta = gamma")
    axes.plot([], [], "k-", label="first order, quadrature")
    axes.plot([], [], "ko", mfc="none", label="exact in gamma, FFT")
    axes.set_xlabel("offset gamma")
    axes.set_ylabel("equivalent RF input beta")
    save(figure, "fig5_self_mixing.png", "Figure 5: equivalent RF input of the self-mixing dc", "upper left")

    static = np.linspace(-0.2, 0.2, 201)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    current = 0.1e-3
    axes.semilogy(static * 1e3, noise.paper_shot_envelope(static, current) ** 2, label="shot, (26), beta_F = 100")
    axes.semilogy(static * 1e3, noise.paper_shot_envelope_ideal(static, current) ** 2, "--", label="shot, (27)")
    axes.semilogy(static * 1e3, noise.paper_base_resistance_envelope(static, current, BASE_RESISTANCE) ** 2,
                  label="base resistance, (29)")
    axes.set_xlabel("static LO voltage v_LO [mV]")
    axes.set_ylabel("output noise density [A^2/Hz]")
    save(figure, "fig7_noise_density.png", "Figure 7: I_Q = 0.1 mA, r_b = 50 ohm", "lower center")

    amplitude, current = 0.05, 2e-3
    theta = np.linspace(0, 2 * np.pi, 361)
    scale = 2 * theory.thermal_voltage(noise.ROOM)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for name, envelope in noise_envelopes(current).items():
        drawn = axes.plot(np.degrees(theta), envelope(amplitude * np.cos(theta)) * 1e12, label=f"{name}")[0]
        _, last = noise.folding_sum(lambda x: envelope(x * scale), amplitude / scale)
        coefficients = noise.fourier_coefficients(lambda x: envelope(x * scale), amplitude / scale, last + 1)
        coarse = theta[::15]
        series = coefficients[0] + 2 * np.cos(np.outer(coarse, np.arange(1, last + 1))) @ coefficients[1:]
        axes.plot(np.degrees(coarse), series * 1e12, "o", mfc="none", color=drawn.get_color(),
                  label=f"{name}, series to n = {last}")
    axes.set_xlabel("LO phase [degrees]")
    axes.set_ylabel("envelope [pA/sqrt(Hz)]")
    save(figure, "fig8_envelopes.png", "Figure 8: I_Q = 2 mA, r_b = 50 ohm, V_LO = 50 mV", "center right")

    amplitudes = np.geomspace(0.01, 1, 40)
    marks = np.geomspace(0.01, 1, 9)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for name, envelope in noise_envelopes(current).items():
        folded = [noise.folding_sum(lambda x: envelope(x * scale), amplitude / scale)[0] for amplitude in amplitudes]
        drawn = axes.loglog(amplitudes, folded, label=f"{name}, (A.9) to Section 3.5")[0]
        axes.loglog(marks, [fft_folded(envelope, amplitude) for amplitude in marks], "o", mfc="none",
                    color=drawn.get_color(), label=f"{name}, FFT mean square")
    axes.set_xlabel("LO amplitude V_LO [V]")
    axes.set_ylabel("output noise density [A^2/Hz]")
    save(figure, "fig9_folded_noise.png", "Figure 9: I_Q = 2 mA, r_b = 50 ohm", "lower left")

    amplitudes = np.geomspace(0.02, 1, 30)
    marks = np.geomspace(0.02, 1, 8)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for current in NOISE_CURRENTS:
        figures = [noise.paper_noise_figure(amplitude, current, BASE_RESISTANCE) for amplitude in amplitudes]
        drawn = axes.semilogx(amplitudes, [entry["nf_one_sideband"] for entry in figures],
                              label=f"I_Q = {current * 1e3:g} mA, (33)")[0]
        if current == 2e-3:
            axes.semilogx(amplitudes, [entry["nf_dsb"] for entry in figures], "--", color=drawn.get_color(),
                          label="I_Q = 2 mA, DSB")
            axes.semilogx(marks, [fft_nf_one_sideband(amplitude, current) for amplitude in marks], "o", mfc="none",
                          color=drawn.get_color(), label="I_Q = 2 mA, (33) by FFT")
    least, _ = noise.paper_least_nf(2e-3, BASE_RESISTANCE)
    axes.axvline(least, color="0.5", lw=0.8)
    axes.set_xlabel("LO amplitude V_LO [V]")
    axes.set_ylabel("NF [dB], R_S = 50 ohm")
    save(figure, "fig10_noise_figure.png", f"Figure 10: r_b = 50 ohm, least NF at {least * 1e3:.0f} mV for 2 mA", "upper center")

    path = folder / "theory_examples.csv"
    write_table(path, pandas.DataFrame(rows), made_by)
    written.append(path)
    path = folder / "theory_curves.csv"
    write_table(path, curves_table(), made_by)
    written.append(path)
    return written


def run(args, argv):
    try:
        return report(args, argv)
    except (theory.TheoryError, spectral.SpectralError, FiguresError) as error:
        print(f"irismixsizer: error: {error}", file=sys.stderr)
        return 2


def report(args, argv):
    start = time.perf_counter()
    command = " ".join(["irismixsizer", *argv])
    # the stamp is taken before any file is written, because the files may lie in the tree
    if not args.no_figures:
        folder = writable_folder(Path(args.figures))
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        made_by = f"made by `{command}`, commit {made.commit(folder=PACKAGE)}, on {stamp}, irismixsizer {__version__}"
    print(f"theory of \"{theory.PAPER}\"")
    factors = spectral.published_factors()
    print(f"sympy: equation (9) is {factors['equation 9']} times the delta^3 coefficient of tanh(x + delta), and "
          f"equation (18) is {factors['equation 18']} times the derivative of equation (8)")
    print()
    peak = gain_peak_section()
    print()
    rows = example_rows()
    examples_section(rows)
    print()
    iip3_section()
    print()
    timing_section()
    if not args.no_figures:
        print()
        for path in write_figures(folder, made_by, rows, peak):
            print(f"wrote {path}")
    print()
    print(f"run time {time.perf_counter() - start:.2f} s after start-up, "
          f"{time.process_time():.2f} s of processor time in all, start-up included")
    return 0
