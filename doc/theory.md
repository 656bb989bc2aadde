# Theory

The tool's theory is the closed-form analysis of "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers" (Sections 2 and 3 and the Appendix). It is evaluated by two routes that share no code below numpy. `irismixsizer.theory` integrates the paper's coefficients by Gauss-Legendre quadrature from scipy. `irismixsizer.spectral` derives the series coefficients of tanh(x + δ) with sympy and measures every product from an FFT of tanh(α cos θ + δ(θ) + γ) sampled over one LO period, with the RF level swept and fitted. `irismixsizer.noise` holds the paper's noise model and uses the quadrature of `theory`.

The LO is α cos θ, the RF is δ and the pair offset is γ, all normalised to 2 V_T. The worked examples use the paper's 2 V_T = 52 mV (α = 2 is 104 mV). The noise model and the 27 °C lines of the printout use kT/q at 300.15 K. Levels in dBm are the power of the peak voltage into a fictitious load, 50 Ω unless stated.

## Published and two-tone forms

Three of the paper's equations differ from what a two-tone bench measures. Every function whose quantity differs carries `_published` or `_two_tone` (or `_bench`) in its name. Predictions use the two-tone forms, and the published forms serve the worked examples.

| Quantity | Published form | Two-tone or bench form |
|---|---|---|
| δ³ coefficient | `f3_published`, equation (9), three times the Taylor coefficient | `f3_taylor`, −sech²x (1 − 3 tanh²x)/3 |
| derivative of f2 | `f2_prime_published`, equation (18), of opposite sign | `f2_prime_taylor` |
| IM3 coefficient | `a3_published`, equation (14), 3 c32/4 + c36/4 with equation (9) | `a3_two_tone`, c32 of the Taylor f3 |
| IIP3 | `iip3_published`, equation (15) | `iip3_two_tone` |
| IM2 coefficient | `a2_published`, equation (20), weighted by cos² 2θ | `a2_two_tone`, γ ⟨f2′⟩ |
| IIP2 | `iip2_published`, equation (21) | `iip2_two_tone` |
| self-mixing dc | `self_mixing_dc_published`, γ c0, first order in γ | `self_mixing_dc_bench`, ⟨tanh(α cos θ + γ)⟩ |
| equivalent RF input β | `self_mixing_beta_published`, \|γ c0 / η\| (Figure 5) | `self_mixing_beta_bench`, the bench dc over η at the same γ |

The conversion gain η of equation (11) (`conversion_gain`) and c0 = ⟨f1⟩ (`dc_gain`) have one form. Equation (16) as printed integrates f2, which is odd, so its mean is zero. Figure 5 and the self-mixing example follow from γ ⟨f1⟩ instead. The two-tone IM3 near 2 f_LO converts through c32 alone, while c36 belongs to the single tone's product at 6 f_LO. The two-tone IM2 at f1 − f2 follows ⟨f2′⟩, while the cos² 2θ weight belongs to the single tone's dc.

`spectral` reaches the published forms by its own means. `published_factors()` divides equations (9) and (18) by the sympy series coefficients and returns 3 and −1. The published a3 is then 3 times the β³ coefficient of the one-tone dc, which holds c32 and c36, and the published a2 is −1 times its β² coefficient.

## Functions

| Module | Function | Returns |
|---|---|---|
| theory | `f0`, `f1`, `f2`, `f3_published`, `f3_taylor`, `f2_prime_published`, `f2_prime_taylor` | the coefficients of equations (6) to (9) and (18) |
| theory | `cosine_average(function, alpha, harmonic, gamma)` | ⟨function(α cos θ + γ) cos kθ⟩, the normalisation of equations (11) to (13) |
| theory | `exact_products(alpha, gamma)` | η, the one-tone and two-tone IM2 coefficients and the dc at the offset, exact in γ |
| theory | `gain_peak(low, high)` | α and η of the largest \|η\| inside the range, or an error when it lies at an edge |
| theory | `iip3_limiter_published`, `iip3_limiter_two_tone` | the ideal limiter's IIP3, α √(8/33) and α √(8/3) |
| theory | `volts`, `dbm`, `thermal_voltage` | conversions of normalised levels |
| spectral | `one_tone_coefficients(alpha, gamma)` | the fitted coefficients of β to β⁸ in the dc for one tone at 2 f_LO |
| spectral | `two_tone_coefficients(alpha, gamma)` | the fundamental, IM2 at f1 − f2 and IM3 at 2 f1 − f2 for two tones 3 and 4 steps above 2 f_LO |
| spectral | `envelope_coefficients`, `folding_sum` | c_n of a sampled envelope by FFT, and the whole of equation (A·9) |
| noise | `paper_shot_envelope`, `paper_shot_envelope_ideal`, `paper_base_resistance_envelope`, `paper_tail_envelope` | square roots of equations (26), (27), (29) and (31) in A/√Hz |
| noise | `fourier_coefficients`, `folding_sum`, `mean_square` | c_n of equation (A·6), the sum of equation (A·9) with the rule of Section 3.5, and its Parseval value |
| noise | `paper_output_noise`, `paper_equivalent_input_noise` | folded densities of each source and V_neq² of equation (32) |
| noise | `nf_one_sideband`, `nf_dsb`, `paper_noise_figure`, `paper_least_nf` | NF by equation (33) and as S_out / (2 G² 4kT R_S), and the LO amplitude of the least NF |

## Ranges

Every function that takes α or γ refuses a value outside its range, and every argument that is not a finite real number, with a `ValueError` subclass of its module (`TheoryError`, `SpectralError`, `NoiseError`). The message names the argument, its value and the range. The check comes before any computation, so a refused call returns at once. The IIP2 forms also refuse γ = 0. The ranges are the module constants below, normalised to 2 V_T, and the noise model takes the LO amplitude whose α at the given temperature lies in `ALPHA_RANGE` (0.517 mV to 2.59 V at 300.15 K).

| Constant | Value | Applies to | Reason |
|---|---|---|---|
| `ALPHA_RANGE` (`theory`, `spectral`) | 0.01 ≤ α ≤ 50 | every function of both routes and of `noise` | η ≈ −α²/4 is a small difference of values near one, so both routes lose digits as 1/α² (10⁻¹⁰ of η at α = 0.01, 8 × 10⁻⁹ at 10⁻³). The Gauss-Legendre nodes grow in number with α and take a time that grows as their count squared, which is 0.2 s for a first call at α = 50, 0.7 s at 100 and 10 s at 400. |
| `theory.OFFSET_LIMIT`, `spectral.OFFSET_LIMIT` | \|γ\| ≤ 1 | forms exact in γ (`cosine_average`, `self_mixing_dc_bench`, `self_mixing_beta_bench`, `exact_products`, and every `spectral` function except those below) | 52 mV is beyond any pair offset. With α up to 50 it keeps the nodes and the samples of θ within their limits. |
| `theory.FIRST_ORDER_OFFSETS` | 10⁻⁹ ≤ \|γ\| ≤ 0.1, or γ = 0 where the form is zero | quadrature forms first order in γ (`a2_*`, `iip2_*`, `self_mixing_dc_published`, `self_mixing_beta_published`) | The figures reach 0.1. At γ = 1 the two-tone IIP2 at α = 2 is 4.87 against 3.52 exact in γ. Below 10⁻⁹ the exact value that the tolerance check uses loses digits to rounding. |
| `theory.FIRST_ORDER_TOLERANCE` | 5% | the same forms | Each computes its quantity exact in γ by the same quadrature as well (`exact_products`) and refuses a point where the two differ by more than 5%. Near α = 1.3257, where ⟨f2′⟩ is zero, the first-order IM2 vanishes while the exact IM2 does not, so the two-tone IIP2 and a2 are refused from α = 1.3248 to 1.3267 at γ = 0.01 and from 1.177 to 1.403 at γ = 0.1. Elsewhere the largest difference over α = 0.01 to 50 at \|γ\| = 0.1 is 4.9% for the two-tone IIP2 (at α = 1.17, beside the refused band), and 2.7% for the published IIP2 and 3.6% for β at α = 0.01. |
| `spectral.IM2_OFFSETS` | 10⁻⁴ ≤ \|γ\| ≤ 1 | `spectral.a2_published`, `iip2_published`, `iip2_two_tone` | The IM2 is fitted with an error that does not scale with γ, so its relative error grows as 1/γ (at α = 50, 6 × 10⁻⁶ at γ = 10⁻³ and 7 × 10⁻⁴ at 10⁻⁵). The tests hold both IIP2 forms within 10⁻⁴ of the exact quadrature at γ = 10⁻⁴. |
| `spectral.FIRST_ORDER_LIMIT` | \|γ\| ≤ 0.1 | `spectral.self_mixing_dc_published`, `self_mixing_beta_published` | γ c0 is first order in γ, as in `theory`. |
| `spectral.SAMPLE_LIMIT` | 2048 samples of θ | every transform of `spectral` | The widest drive of the ranges (α = 50, γ = 1 and the level sweep) needs 1208 samples. A drive that needs more is refused, which bounds the memory of a call (below). |
| `spectral.LEVEL_LIMIT` | 21 levels | `one_tone_dc`, `two_tone_bins` | the one-tone sweep and its zero level |
| `theory.HARMONIC_LIMIT` | harmonic 2048 | `cosine_average(s)`, `noise.fourier_coefficients` and the folding sum | At α = 50 the rule of Section 3.5 stops at 214 harmonics for sech², and the full sum with a tolerance of 10⁻¹⁵ at 616. The largest node count is then 4544, about 1 s. |

The memory of the spectral route is bounded by its sample count. The two-tone grid is transformed one level at a time, so the largest array of a call holds TONE_PHASES × SAMPLE_LIMIT (64 × 2048) values, about 1 MB, and the one-tone grid LEVEL_LIMIT × SAMPLE_LIMIT. The tests measure the peak with `tracemalloc` at the edges of the ranges and hold it under 8 MB (3.3 MB was measured). The quadrature keeps its nodes for every count and at most 64 tables of up to 2¹⁸ values, about 128 MB at most.

The folding sum of Section 3.5 runs over n = 0, ±1, ±2 and on, and stops when the last two harmonics add less than 10⁻⁵ of the sum. Two harmonics are used because an envelope that is even in the LO voltage has no odd harmonics. The folded shot and base-resistance noise are kept as universal curves for I_Q = 1 A and r_b = 1 Ω and scaled by I_Q and by I_Q² r_b. `nf_dsb` folds the source's white noise through every harmonic of the transconductance envelope by default (`source_bands="all"`), so the source's noise outside the two signal sidebands counts as added noise. With `source_bands="signal"` the source reaches the two signal sidebands only.

## Worked examples

The run of `irismixsizer theory --figures doc/figures` at commit 0177b4e printed the following, with 2 V_T = 52 mV. The values of both routes agree to the digits shown except where a second value is given.

| Example | Published | Published form | Two-tone or bench form |
|---|---|---|---|
| gain peak | α ≈ 1.93, 100.3 mV, −9.97 dBm | α = 1.9337, η = −0.20284, 100.6 mV, −9.95 dBm (α = 1.93 is 100.4 mV, −9.97 dBm) | the same |
| IIP2 at γ = 0.01, α = 2 | 312, 16.2 V, +34.2 dBm | 311.77 (FFT 311.78), 16.212 V, +34.197 dBm | 486.66 (FFT 486.64), 25.306 V (FFT 25.305), +38.065 dBm (FFT +38.064) |
| self-mixing at γ = 0.01, α = 3 | β ≈ 0.0127, 0.66 mV, −54 dBm | 0.012718, 0.66133 mV, −53.592 dBm | 0.012718, 0.66135 mV, −53.591 dBm |

The IIP3 of Section 4.4 for one pair at α = 2.1 is 1.4772 (76.8 mV) in the published form and 2.5382 (132.0 mV) in the two-tone form. Into 50 Ω these are −12.29 dBm and −7.59 dBm. The paper's −9.0 dBm does not follow from the 50 Ω convention of its LO level and its IIP2. It is reproduced by the published form with the peak voltage taken into 25 Ω, the LO port's impedance of Section 4, which gives −9.28 dBm at α = 2.1 and −9.11 dBm at α = 2.155, the α of the −6 dBm LO into 25 Ω. The same power results if the peak voltage is read as an rms voltage into 50 Ω.

## Agreement of the two routes

The tests hold the routes together over α = 0.01, 0.1, 0.3, 0.5, 1, 1.5, 1.93, 2, 2.5, 3, 5, 7, 10 and 50 and γ = 0.001, 0.01 and 0.05, with these relative tolerances.

| Quantity | Tolerance | Reason |
|---|---|---|
| η (one tone and two tones), c0, self-mixing dc and β in both forms | 10⁻⁹ | rounding and the level fit |
| published a3 and IIP3 | 10⁻⁶ | the fit of the one-tone β³ coefficient |
| two-tone a3 and IIP3 | 2 × 10⁻⁵ | the fit of the two-tone IM3, about 2 × 10⁻⁶ at α = 0.1 |
| IIP2 and a2 in both forms | 10⁻⁵ + 5 γ² | the quadrature forms are first order in γ and the FFT is exact in γ, so they differ by terms of order γ² (4 γ² in η at small α) |

The quadrature itself is held to `scipy.integrate.quad` within 10⁻¹³ from α = 0.01 to 50. The hand calculations are η at α = 0.05 and 0.1 against −α²/4 + α⁴/6 − 17α⁶/192 (within 2 × 10⁻⁶), c0 at α = 0.1 against its series, the ideal limiter's IIP3 at α = 40 in both forms (within 0.5%), equation (26) at v_LO = 0 (2 q I_Q for every β_F), the envelope 1 + x², whose c0 and c2 and folded sum are known in closed form, and an NF case where the added noise is 999 times the source's noise in the two signal sidebands (30 dB DSB, 10 log 1999 by equation (33)). The full folding sum equals the mean of the squared envelope within 10⁻¹⁰ for the shot, base-resistance and tail envelopes from 10 mV to 1 V. For I_Q = 2 mA and r_b = 50 Ω the least NF of equation (33) lies at 0.1498 V, and the test asks for 0.15 V within 20 mV.

### Listed misses

| Test | Reason |
|---|---|
| `test_spectral.py::test_iip2_agrees_at_the_zero_of_the_mean_slope`, γ = 0.001, 0.01 and 0.05 | ⟨f2′⟩ is zero at α = 1.3257, so the first-order two-tone IIP2 is infinite there while the IM2 that is exact in γ is finite. The quadrature refuses it there by the 5% check, and the test fails with that refusal. Near this α the two-tone IIP2 must be taken from `spectral` or from `theory.exact_products`. |

These are marked `xfail(strict=True)`. The last run of `tests/test_theory.py`, `tests/test_spectral.py`, `tests/test_noise_theory.py` and `tests/test_theory_command.py` gave 1236 passed and 3 expected failures.

### Observation on Section 3.5

At V_LO = 1 V the rule of Section 3.5 stops at n = 70 for the shot envelope and n = 90 for the base-resistance envelope, against the n = 50 reported in the paper, and leaves 2 × 10⁻⁵ and 3 × 10⁻⁵ of the full sum. No test holds the harmonic count.

## Speed

The command prints the time of one call on every run. The run of `irismixsizer theory --figures doc/figures` at commit 0177b4e, on two cores (`taskset -c 2,3`) beside other runs, gave 60 µs for η, 138 µs for the two-tone IIP3 and 343 µs for the two-tone IIP2 by quadrature, the last including its check against the value exact in γ. The FFT route took 0.59 ms, 6.6 ms and 6.6 ms, which is 10, 48 and 19 times longer. The whole run, figures included, took 6.3 s after start-up and 8.3 s of processor time.

## Figures

`irismixsizer theory` writes the plots of Figures 2 to 5 and 7 to 10 of the paper, at 80 dpi, and two tables to `build/figures`, or to the folder given with `--figures`. The committed files in `doc/figures` are written by `make figures` (`irismixsizer theory --figures doc/figures`). Lines are the quadrature and open markers the FFT route. Figures 7 and 8 have one route, and the markers of Figure 8 are the Fourier series of the envelope to the harmonic where the rule of Section 3.5 stops. Each plot names the command that made it, the git commit of the package's tree and the time in its text and in its PNG description, and each table in its first line. The commit is followed by "with uncommitted changes in" and the files that `git status --porcelain` of that tree lists, and reads "unknown" with the reason when there is no git tree or no git. A folder that cannot be written ends the command with one line on stderr and exit status 2 before anything is computed. The files in the repository were made by `irismixsizer theory --figures doc/figures` at commit 0177b4e.

| File | Contents |
|---|---|
| fig2_conversion_gain.png | \|η\| against α, with α²/4 and the limiter's 2/(πα) |
| fig3_iip3.png | IIP3 in both forms, with the ideal limiter in both forms |
| fig4_iip2.png | IIP2 against γ for α = 1, 2, 3, 5 and 10 in both forms |
| fig5_self_mixing.png | β against γ, first order by quadrature and exact by FFT |
| fig7_noise_density.png | equations (26), (27) and (29) against the static LO voltage, I_Q = 0.1 mA |
| fig8_envelopes.png | shot and base-resistance envelopes over one period, I_Q = 2 mA, V_LO = 50 mV |
| fig9_folded_noise.png | folded densities against V_LO, I_Q = 2 mA, by the rule of Section 3.5 and by the FFT mean square |
| fig10_noise_figure.png | NF of equation (33) for I_Q = 0.1 to 5 mA, and the DSB NF and the FFT route for 2 mA |
| theory_examples.csv | the worked examples beside the published values |
| theory_curves.csv | η, c0, IIP3 and IIP2 at γ = 0.01 in both forms and both routes from α = 0.1 to 10 |
