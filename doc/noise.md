# Noise engine and DSB NF

ngspice has no periodic noise analysis, so `irismixsizer.noise_engine` freezes the LO. LOA and LOB are held at VB + V_LO cos θ_k through 1 H inductors whose loops return to VB, at 16 phases over half an LO period. The inductors are open at 10 MHz and at every folded band, so RT, the LO coupling capacitors and the LO port keep their own impedance and noise. VB is not held. It stays on its own generator and decoupling. At each phase one ngspice run (sparse solver, since .noise does not run with KLU, and one thread) does `.noise` at 10 MHz with the contribution of every device, and `.ac` runs that give the gain envelope from RFP−RFN to the output and the transfer of four paths at f_b and at n f_LO ± f_b for n = 1 to 15. The phases are spread over two worker processes, each in its own run folder.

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

DSB NF is the total output noise over the source's part in the two signal sidebands, 2 f_LO ± 10 MHz, taken from the weighted source group, so the source's own noise in every other band counts as added noise. The SSB figure counts the source in one sideband, as equation (33) does with V_neq holding every other noise, so it is exactly 3.01 dB above DSB. The conversion gain of the static method sees the pairs at 10 MHz and misses their roll-off at 2.41 GHz, as the gain cross-check does, and the source's signal-band part is computed the same way.

V_LO at each corner is the mean of the LO fundamental at LOA and LOB in a 30 ns transient of the block with the bench's LO source (lo_amplitude_v from the sizes file), read over the last 12 LO periods.

## Command bench

The bench reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints `nf_dsb_db`, `nf_ssb_db`, `output_nv` (total output noise in nV/√Hz), `share_<group>_pct` for every group, `lo_peak_mv` and `static_gain_db`. It exits with 1 when ngspice is missing, a run fails or prints an error, a raw file is missing or garbled, or a device cannot be placed in a group. One corner takes about 40 s on two cores. The entry for signoff/bhmix.toml is:

```toml
[[bench]]
name = "noise"
command = ".venv/bin/python -m irismixsizer.noise_engine bench"
cell = "bhmix"
```

A copy of signoff/bhmix.toml with this entry passed `signoff validate`. The bench has not yet been run by `signoff run`.

## Results on the extracted netlist

Each row was made by

    SIGNOFF_DIR=/tmp/noise_work/corner/CORNER SIGNOFF_HEADER=/tmp/noise_work/runs/CORNER/header.spice \
    SIGNOFF_NETLIST=/tmp/noise_work/runs/CORNER/cells.spice .venv/bin/python -m irismixsizer.noise_engine bench

on copies of the run folders of the signoff run in build/signoff/bhmix/spec/conversion (header.spice is run.sp up to its `.include cells.spice` line, cells.spice the extracted bhmix). The limit is 14 dB (max).

| corner | nf_dsb_db | nf_ssb_db | static gain (dB) | V_LO (mV) | pairs | bleeders | tails | loads | RT | source | bench load | others |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 22.60 | 25.61 | -10.60 | 110.7 | 20.7 | 36.8 | 28.7 | 10.9 | 1.2 | 0.7 | 1.0 | 0.01 |
| slow | 24.91 | 27.92 | -12.30 | 115.1 | 17.3 | 39.6 | 28.2 | 12.5 | 0.8 | 0.4 | 1.3 | 0.00 |
| fast | 20.68 | 23.69 | -9.04 | 106.5 | 23.9 | 33.8 | 29.0 | 9.6 | 1.9 | 1.0 | 0.8 | 0.01 |
| slow_lowres | 22.60 | 25.61 | -9.50 | 106.4 | 21.7 | 34.9 | 28.9 | 11.6 | 1.3 | 0.6 | 1.0 | 0.01 |
| fast_highres | not run to the end | | | | | | | | | | | |

The group columns are shares of the total output noise in percent. Others are bias, RF bias resistors, LO port and wiring together.

The four corners that ran miss the limit by 6.7 to 10.9 dB. The engine's run at fast_highres had not finished when this table was written, and the conversion bench of the same signoff run found no operating point there. The design in that run is far from its first-cut operating point. The conversion bench of the same run measured a supply current of 0.75 mA at typ (against 3.2 mA of planned tails), a bleeder source-drain voltage of 24 mV, and a conversion gain of −14.8 dB, where the static method gives −10.6 dB. With the tails starved the pairs' transconductance is small, so the output noise of the bleeders, tails and loads, which does not scale with the gain, dominates. The design was not changed.

## Comparison with the paper's model

`python -m irismixsizer.noise_engine paper --lo-peak-mv 110.69` evaluates the paper's model (irismixsizer.noise) at IQ = 1.5 mA per pair, the LO at LOA of the typical corner (α = 2.14) and rb = 3.37 Ω, which is (rbx + rbi) of one npn13G2 with Nx = 1 from the kit's VBIC card at hbt_typ, over 32 units. It gives 8.65 dB by equation (33), 7.57 dB DSB with the source folded through every band, and 6.19 dB DSB with the source in the signal bands only. Shot noise is 89% of its output noise and rb 11%.

The engine's figure for the core alone, the pairs and the source, is the DSB figure with the other groups removed, 22.60 + 10 log((20.67 + 0.66) / 100) = 15.9 dB at typ. The difference of about 8 dB has these causes.

| Cause | Effect |
|---|---|
| the pairs in the run carry far less than 1.5 mA (0.75 mA of supply for the whole block) | the source's part falls with IQ² and the shot noise with IQ, so the figure rises as 1/IQ |
| the engine's pair group holds re, the collector and substrate resistances and the base current shot noise with finite β, which the model omits or idealises | adds noise |
| the balun passes the source at f_b and at every band weighted by its transfer, where the model folds it through every band at full weight | small at f_b, where the balun is a short |
| the engine's source and pair noise see the pairs at 10 MHz, the model has no frequency dependence | none between the two, both are static |

A comparison at the planned operating point needs a design that reaches it.

## Tests

tests/test_noise_engine.py holds the closed-form cases. A gain g0 + g2 cos 2θ with the source and a series resistor gives DSB NF = (R_S + R_n)(g0² + g2²/2) / (R_S g2²/2) in closed form, and with g0 = 0 and no added noise DSB is 0 dB and SSB 3.01 dB, so a lost sideband, a factor of 2 between DSB and SSB or a wrong Parseval sum fails. An ideal linear time-varying cell (tests/cases/noise/ideal_cell.spice: two tanh pairs of noiseless controlled sources, RT, RF bias resistors and loads) is run through the whole engine in ngspice in under a second and matches a hand result within 0.2% for every group, with the balun transfer in closed form and the gain's harmonics from the quadrature route of irismixsizer.noise. Its RT share (about 55%) shows that the static drive keeps RT's noise. Garbled and missing raw files, an ngspice error, a missing ngspice, a device that cannot be placed and a device sum just past its 1e-6 tolerance must fail. No test is listed as a miss.

## Not done

The trnoise check with the real LO (`make noise-check`) is not written and has not been run, so doc/noise_check.md does not exist. The bench has not been run inside `signoff run` or `signoff sim`.
