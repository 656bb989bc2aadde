# Noise engine and DSB NF

ngspice has no periodic noise analysis, so `irismixsizer.noise_engine` freezes the LO. LOA and LOB are held at VB + V_LO cos θ_k through 1 H inductors whose loops return to VB, at 16 phases over half an LO period. The inductors are open at 10 MHz and at every folded band, so RT, the LO coupling capacitors and the LO port keep their own impedance and noise. VB is not held. It stays on its own generator and decoupling. At each phase one ngspice run (sparse solver, one thread, and `noopiter`, since Newton's direct iterations did not reach a frozen operating point and each analysis fell back to gmin stepping after 100 of them) does `.noise` at 10 MHz with the contribution of every device, and `.ac` runs that give the gain envelope from RFP−RFN to the output and the transfer of four paths at f_b and at n f_LO ± f_b for n = 1 to 15. The phases are spread over two worker processes, each in its own run folder.

Devices are grouped by their model and the nets of their terminals in the cell netlist, so the grouping works on the extracted netlist, where instances are renumbered. The groups are pairs, bleeders (PMOS and source resistors), tails (NMOS and degeneration), loads, RT, bias (everything else in the cell, the VB replica and the HBT dummies included), RF bias resistors, source (the 50 Ω RF source), LO port (the bench's 50 Ω source and termination), bench load (the 20 kΩ across the outputs) and wiring (parasitic resistors). The device contributions must add up to ngspice's total within 1e-6, or the run fails.

## Folding and weighting

The squared envelope of each group is the sum of its devices' output densities over the phases. The folding sum of Section 3.1 and the Appendix of "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers" is taken on the 16 samples, which give the Fourier coefficients up to the 15th harmonic. Without weights the folded total equals the mean of the squared envelope (Parseval), so for a group whose path is flat the sign of the envelope does not matter.

The groups below have a path that differs between f_b and the folded bands. For each, the envelope is signed with the phase of the path's transfer to the output at f_b, and each band's coefficient is taken from the envelope times T(θ, n f_LO ± f_b) / T(θ, f_b), the transfer of the path's port at that band over its transfer at f_b, from `.ac` runs at the same frozen phase. The lower sideband uses the conjugate transfer.

| Group | Injection for the path | Port | What the weight carries |
|---|---|---|---|
| source | the RF source | RFP−RFN | the balun, a few ohms at f_b and 50 Ω at RF |
| RF bias resistors | a current from VB into RFP | RFP−RFN | the balun across the pins |
| RT | a current from VB into LOA | LOA | the LO coupling capacitors and the 25 Ω LO port in parallel with RT |
| loads, bleeders | a current into OUTP | OUTP−OUTN | the 1 pF output load |

The side B devices of each group (LOB, RFN, OUTN) are weighted with the side A transfer. The two sides are mirror images, so only the sign of their path differs. Pairs, tails, bias, LO port, bench load and wiring are not weighted. In particular the pairs' base resistance noise sees the LO network at the base, and the tail noise at the LO bands sees the emitter node capacitance. Neither is weighted.

DSB NF is the total output noise over the source's part in the two signal sidebands, 2 f_LO ± 10 MHz, so the source's own noise in every other band counts as added noise. The SSB figure counts the source in one sideband, as equation (33) does with V_neq holding every other noise, so it is exactly 3.01 dB above DSB.

## The signal sidebands

The frozen runs see every network at 10 MHz, and with them the pairs. The source's noise in the signal sidebands is converted exactly as an RF tone at 2.41 GHz is, through the pairs' response at 2.4 GHz, which the frozen runs cannot see. The frozen conversion gain (`static_gain_db`) reads 0.57 to 0.94 dB above the transient one on the extracted block, so an NF referred to it reads low by about as much.

Each bench run therefore starts with a transient of the block with the real LO and one RF tone, the same sources, balun and load as the conversion bench, over the conversion bench's 50 ns of settling and its 100 ns gain window. It gives the conversion gain (`signal_gain_db`, read as the conversion bench reads `gain_db`) and V_LO, the mean of the LO fundamental at LOA and LOB in the same window. The source's folded signal sidebands are then scaled by the square of the transient gain over the frozen one, and the total output noise changes by the same amount. The source's other bands (4 f_LO ± 10 MHz and up, about 15% of its noise) keep their frozen value, which sees the pairs at 10 MHz and so reads them high, and the NF with them by a few hundredths of a dB.

`make crosscheck` compares `signal_gain_db` with the conversion bench's `gain_db` at every corner, with a tolerance of 0.2 dB (`doc/crosscheck.md`).

## Command bench

The bench reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints `nf_dsb_db`, `nf_ssb_db`, `output_nv` (total output noise in nV/√Hz), `share_<group>_pct` for every group, `lo_peak_mv`, `static_gain_db` and `signal_gain_db`. It exits with 1 when ngspice is missing, a run fails or prints an error, a raw file is missing or garbled, the LO reaches the bases with less than 1 mV, or a device cannot be placed in a group. No run has a wall-clock limit, since ngspice's own iteration counts bound every operating point and time step. Raw files are read through spicelib. The frozen runs write them as ascii, because the kit's PSP model names two flicker entries of each MOS alike, which spicelib reads from an ascii file but refuses in a binary one. The time of each corner's run is in doc/ci_budget.md. The entry for signoff/bhmix.toml is:

```toml
[[bench]]
name = "noise"
command = ".venv/bin/python -m irismixsizer.noise_engine bench"
cell = "bhmix"
```

The bench is part of signoff/bhmix.toml and runs in every `signoff run`.

## Results on the extracted netlist

From `signoff run signoff/bhmix.toml` at commit a8498be, on the netlists that Magic extracted with resistance and capacitance. The limit is 14 dB (max). `gain_db` is the conversion bench's figure from the same run.

| corner | nf_dsb_db | nf_ssb_db | gain_db | signal_gain_db | static_gain_db | V_LO (mV) | pairs | tails | bleeders | RT | source | loads | wiring | RF bias | bench load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 14.06 | 17.07 | 12.09 | 12.09 | 13.06 | 122.1 | 39.2 | 22.4 | 12.9 | 9.2 | 5.1 | 3.5 | 5.9 | 1.4 | 0.4 |
| slow | 14.83 | 17.84 | 11.52 | 11.53 | 12.64 | 126.8 | 39.5 | 23.7 | 13.6 | 8.2 | 4.4 | 3.7 | 5.5 | 1.0 | 0.4 |
| fast | 13.47 | 16.48 | 12.13 | 12.13 | 13.01 | 117.7 | 38.8 | 21.3 | 12.4 | 10.1 | 5.7 | 3.3 | 6.3 | 1.7 | 0.3 |
| slow_lowres | 14.61 | 17.62 | 11.40 | 11.41 | 12.71 | 117.4 | 41.6 | 20.9 | 12.9 | 9.4 | 4.5 | 3.5 | 5.8 | 1.1 | 0.3 |
| fast_highres | 13.76 | 16.77 | 12.20 | 12.21 | 12.86 | 127.0 | 37.3 | 24.1 | 13.1 | 8.8 | 5.5 | 3.5 | 5.9 | 1.4 | 0.4 |

The group columns are shares of the total output noise in percent, and bias and LO port stay under 0.1%. The noise bench's transient gain lies within 0.01 dB of the conversion bench's at every corner. The NF misses the limit at typ, slow and slow_lowres, by 0.83 dB at slow, and the row is open in `signoff/pending`. The interleaved layout of commit 7c6f40a, before the redesign, read 14.61, 15.60, 13.86, 15.30 and 14.18 dB in the same corner order. The extracted wire resistance holds 5.5 to 6.3% of the output noise, most of it on the NTAIL net between the two tail gates (doc/attempts/nf_dsb.md, attempt 5). Magic's netlist has no resistance in the wires that reach an npn13G2. Runs with that resistance added at slow on the layout of commit 7c6f40a (doc/wires.md) raised the NF by 0.06 dB for the drawn base wiring taken as shared by every unit and by 0.08 dB for the drawn emitter wiring placed at every unit.

## Comparison with the paper's model

`python -m irismixsizer.noise_engine paper --lo-peak-mv 110.69` evaluates the paper's model (irismixsizer.noise) at IQ = 1.5 mA per pair, the LO at LOA of the typical corner (α = 2.14) and rb = 3.37 Ω, which is (rbx + rbi) of one npn13G2 with Nx = 1 from the kit's VBIC card at hbt_typ, over 32 units. It gives 8.65 dB by equation (33), 7.57 dB DSB with the source folded through every band, and 6.19 dB DSB with the source in the signal bands only. Shot noise is 89% of its output noise and rb 11%.

The engine's figure for the core alone, the pairs and the source with every other group removed, is 13.85 + 10 log((43.51 + 4.97) / 100) = 10.7 dB at typ (the run of commit ebecd9c, on the first layout with capacitance only), 3.1 dB above the model's 7.57 dB. Of that, about 0.76 dB is the pairs' response at 2.4 GHz, which the model leaves out and the referral to the transient gain brings in. The engine's pair group holds noise that the model omits or idealises: the emitter, collector and substrate resistances and the base current shot noise at the finite β of the kit's VBIC card. The engine's source sees the balun, which passes the source at each band by its transfer, where the model folds the source through every band at full weight. The rest of the block, the tails, bleeders, RT and loads, adds another 3.1 dB (10 log (100 / 48.5)), which the model does not hold.

## Tests

tests/test_noise_engine.py holds the closed-form cases. The second ideal cell (tests/cases/noise/ideal_cell_pole.spice) reaches its pairs through a noiseless single pole at 4.74 GHz, which passes 10 MHz whole and loses 1.00 dB at 2.41 GHz. Its NF matches the hand result, in which the source's signal sidebands pass the pole and its other bands are taken as the frozen runs see them, within 0.03 dB, and the same result with a denominator taken at 10 MHz lies 0.85 dB lower, so the test fails with the frozen denominator (tried by replacing the referral with the identity). With every band of the source and of the RF bias resistors through the pole the hand NF is 0.07 dB below the engine's, which is what the frozen view of the source's other bands costs. A cell whose LO does not reach its bases fails. The transient of both ideal cells carries their LO inside the pairs, as sin(2π f_LO t), which is zero at every frozen point. A gain g0 + g2 cos 2θ with the source and a series resistor gives DSB NF = (R_S + R_n)(g0² + g2²/2) / (R_S g2²/2) in closed form, and with g0 = 0 and no added noise DSB is 0 dB and SSB 3.01 dB, so a lost sideband, a factor of 2 between DSB and SSB or a wrong Parseval sum fails. An ideal linear time-varying cell (tests/cases/noise/ideal_cell.spice: two tanh pairs of noiseless controlled sources, RT, RF bias resistors and loads) is run through the whole engine in ngspice in under a second and matches a hand result within 0.2% for every group, with the balun transfer in closed form and the gain's harmonics from the quadrature route of irismixsizer.noise. Its RT share (about 55%) shows that the static drive keeps RT's noise. Garbled and missing raw files (ascii and a cut binary one), an ngspice error, a missing ngspice, a device that cannot be placed, a device sum just past its 1e-6 tolerance, a bad ratio for the referral and missing or garbled bench levels must fail. No test is listed as a miss.

## Check with trnoise and the real LO

`make noise-check` (irismixsizer.noise_check) tests the engine against a transient in which the LO is real. It runs outside the CI gate, because trnoise gives no figure that a gate could hold from run to run. On the extracted netlist with resistance and capacitance each 1.1 µs transient takes about an hour on one core, and the run of doc/noise_check.md took 2 h 8 min with five workers.

1. The engine runs as in the bench, on the extracted netlist and header of one corner of a signoff run, transient and referral included, and gives its folded output density of the pairs, tails, bleeders, RT and source, which hold about 95% of its total.
2. Each of ten device sources is referred to one current injection at each of the 16 frozen phases: its devices' squared output noise over the squared transfer of the injection to the output at 10 MHz. The sources are the four pair transistors (collector to emitter node), the two tails (emitter node to ground), the two bleeders (VDD to the output) and the two RT resistors (VB to the LO base). For the stationary sources the referred density varies by under 2% over the phases; RT's is 4kT/RT.
3. Transients of 1.1 µs drive the block with the bench's LO. The devices make no noise in a transient, so each device source is a trnoise voltage of rms 1 V times a table of the referred amplitude over cos θ = (v(LOA) + v(LOB) − 2 v(VB)) / 2 V_LO, injected as a current where it was referred. The RF source is a trnoise voltage of 4kT·50 Ω at the header's temperature in series with its 50 Ω, so it reaches the pins through the balun and converts through the pairs at every band as a signal does. Four runs have every source on (seeds 1 to 4), three have the RF source alone (seeds 101 to 103), and one has every amplitude at zero to show what the solver puts at baseband.
4. The baseband density of the output over 4 to 24 MHz (Welch, Hann window, 213 ns segments) after 100 ns of settling, averaged over the seeds of each kind, is compared with the engine's figure for the same groups, each band of which is scaled by the trnoise spectrum sinc⁴(f NT) at its frequency. The tolerance is 1 dB for both comparisons.

The source-alone runs test the NF's denominator. The engine's source group holds the signal sidebands at the transient conversion and its other bands as the frozen runs see them, and the report prints beside it the figure with the signal sidebands at the frozen conversion, which the NF used before commit d471fb3.

The slow corner, where the nf_dsb row misses by the most, is in `doc/noise_check_slow.md`, made by `make noise-check NOISE_CHECK_CORNER=slow NOISE_CHECK_DOC=doc/noise_check_slow.md NOISE_CHECK_WORKERS=7` at commit b1fe33f on the signoff run of commit ebecd9c (same design and engine). With every source on, the transient lies 0.30 dB above the engine (standard error 0.19 dB). With the source alone it lies 0.53 dB below the engine's figure (standard error 0.42 dB) and 1.31 dB below the figure with the frozen denominator, so the transient sides with the referral. The 0.5 dB that remains is about what the frozen view of the source's other bands, 4 f_LO ± 10 MHz and up, reads too high. The floor lies six orders of magnitude below.

The typical corner of the current design is in `doc/noise_check.md`, made by `make noise-check NOISE_CHECK_WORKERS=5` at commit 4a9ce2a on the signoff run of commit 478859b (the same views). With every source on, the transient lies 0.48 dB above the engine (standard error 0.48 dB). With the source alone it lies 0.95 dB below the engine's figure (standard error 0.16 dB) and 1.72 dB below the figure with the frozen denominator. Both are within the 1 dB tolerance, but the source-alone comparison is within it by only 0.05 dB. A frozen view of the source's other bands that reads higher on this design than at slow on the first layout would give that, but no run has tested it.

What the check does and does not test. It tests the frozen-LO assumption, the folding sum, the weighting of RT and the bleeders and the referral of the source's signal sidebands, against the real LO-driven block, with its capacitances at every folded band. It does not test the engine's noise densities themselves, since the transient takes them from the same frozen runs: a device whose noise the kit's model gets wrong, or a source that the static drive shorts (second review, case 4), would be wrong in both. RT is not held in the transient, so RT's share is checked. A pair transistor's base resistance noise is injected at its collector, so the path of that noise through the base network at the LO bands is not tested. The loads and the RF bias resistors (4% together) are not injected.

## Not done

The slow corner was checked on the first layout only (commit ebecd9c), before the extraction with resistance and the redesign, and was not rerun on the current design. The other corners were never checked. More source-alone seeds would narrow the standard errors, and they were not run.
