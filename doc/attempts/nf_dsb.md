# Attempts on nf_dsb

## Budget for the redesign

The starting point is the interleaved layout of commit 7c6f40a, extracted with resistance and capacitance, from `signoff run signoff/bhmix.toml` at that commit (doc/noise.md, Results). The targets of the redesign are a DSB NF of at most 13.5 dB and a gain of at least 11 dB at the worst corner, IIP3 at least −4.5 dBm and a supply current of at most 3.8 mA (the limits stay at 14 dB, 10 dB, −6 dBm and 4 mA).

| Corner | nf_dsb_db | gain_db | IDD (mA) | pairs | tails | bleeders | RT | wiring | loads | source | RF bias |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 14.61 | 11.46 | 3.173 | 40.4% | 21.1% | 13.7% | 9.6% | 5.7% | 3.5% | 4.4% | 1.2% |
| slow | 15.60 | 10.43 | 2.617 | 39.8% | 23.1% | 14.9% | 8.2% | 5.3% | 3.8% | 3.6% | 0.8% |
| slow_lowres | 15.30 | 10.47 | 3.223 | 42.2% | 20.0% | 14.0% | 9.5% | 5.6% | 3.6% | 3.8% | 1.0% |

At slow the target needs the total output noise over the source's signal part to fall by 2.1 dB, to 62% of today's. The pairs and the source together are 43% of the total, so if they stayed where they are, the other 57% would have to fall to 19%, by two thirds. The budget therefore has to come from both sides: less noise from the rest of the block, and less of every group referred to the input through more current or more gain.

| Step | Group it acts on | Expected at slow |
|---|---|---|
| NTAIL wiring: one unfolded phase of the slow run puts almost all of the wiring group on the resistance of the NTAIL net between the reference and the tail gates, up to about 2.3 kΩ in one branch | wiring, 5.3% | −0.2 dB |
| layout capacitance at 2.4 GHz: the frozen gain lies 1.2 to 1.5 dB above the transient one, against 0.6 to 0.9 dB on the first layout, and the capacitance-only gain lost about 0.4 dB to spine coupling | the transient gain, every group but the source's signal part | −0.3 to −0.6 dB |
| current spread: the tail current follows 1/R of the rppd reference and the weak-inversion slope of its devices, so slow runs 18% below typical; every current-noise group referred to the input scales about as 1/IQ | pairs, tails, bleeders, loads, about 80% | −0.5 to −0.8 dB for 20% more IQ at slow, if the fast corner stays under 3.8 mA |
| bleeder degeneration: the bleeders' noise current falls as their source resistance grows, inside the 0.26 V of VSD that they have at slow | bleeders, 14.9% | −0.2 dB for 1.4 times the resistance |
| RT: its noise enters at the LO bases like base resistance | RT, 8.2% | −0.2 dB at half the value, if the LO at the bases is kept |

The sum is 1.4 to 2.0 dB, so the target is reached only if most of the steps deliver their upper figure. The tail degeneration is not in the list, because at slow the tails already reach 0.106 to 0.109 V of drain-source voltage at the LO peaks, below their saturation voltage (design review case 15), and the LO drive is not in it, because attempt 1 below showed that a harder drive moves noise from the pairs to the tails.

The DSB noise figure is measured by the `noise` command bench on the extracted netlist (`irismixsizer.noise_engine`). The limit is 14 dB at every corner. The starting point is the design of `design/bhmix.sizes.toml` before the attempts below, with the figures from `signoff run signoff/bhmix.toml` on 2026-12-23.

| Corner | nf_dsb_db | pairs | tails | bleeders | RT | source | loads |
|---|---|---|---|---|---|---|---|
| typ | 13.48 | 40.7% | 26.1% | 13.8% | 10.2% | 5.3% | 3.5% |
| slow | 14.36 | 39.6% | 28.2% | 14.9% | 8.5% | 4.4% | 3.9% |
| fast | 12.77 | 41.2% | 24.3% | 12.9% | 11.9% | 6.1% | 3.2% |
| slow_lowres | 13.78 | 42.5% | 24.6% | 14.0% | 10.1% | 4.8% | 3.6% |
| fast_highres | 13.41 | 38.9% | 27.9% | 13.8% | 10.1% | 5.5% | 3.5% |

The shares are of the total output noise at 10 MHz. Only the slow corner misses, by 0.36 dB, so an attempt needs about 8% less added noise there. The tail current at the slow corner is 16% below typical, because the reference follows 1/R of the rppd corner and the MOS corner, which sets IQ RL constant for the gain but raises every noise source relative to the signal.

Each attempt below changes one thing from the starting point and is measured at the slow corner with `signoff sim signoff/bhmix.toml noise --corner slow` on the extracted netlist, in a copy of the repository.

## Attempt 1: LO drive at the plan's +1.5 dBm

The bench LO was raised from 0.65 V to 0.751 V peak open-circuit, the plan's +1.5 dBm available from 50 Ω, which gave 132.8 mV at LOA against 114.9 mV. Section 3 of "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers" puts the least NF at a larger LO than the gain peak (Figure 10), so a harder drive was expected to fold less pair noise.

Result: 14.34 dB at the slow corner (−0.02 dB). The pair share fell from 39.6% to 35.6% but the tail share rose from 28.2% to 32.4%, because the tail noise reaches the output in proportion to the mean of tanh² of the LO, which grows with the drive. Not kept.

## Attempt 2: more tail degeneration, with VB raised to keep the headroom

The tail source resistors were lengthened from 5.3 µm to 8.0 µm of the 1 µm unit (about 1.5 times the resistance, 45 Ω to 68 Ω for each pair), and the target resistor of the VB generator from 200 µm to 224 µm, which raises VB by about 28 mV, so that the tail NMOS keeps its drain-source voltage. The noise current of a degenerated tail falls as the degeneration grows, and the resistor's own share with it.

Result: 13.98 dB at the slow corner (−0.38 dB). The tail share fell from 28.2% to 23.8%. At the slow corner the conversion gain rose from 10.67 dB to 11.03 dB, the lowest emitter voltage from 0.180 V to 0.199 V, and the lowest tail drain-source voltage was 0.122 V. Kept.

## Attempt 3: attempt 2 with RT of 16.5 Ω and the LO at +1.5 dBm

RT was widened from 13 µm to 20 µm (25 Ω to 16.5 Ω) to cut its noise share, and the bench LO was raised to 0.751 V to make up the lower impedance at the LO pin.

Result: 14.06 dB at the slow corner, 0.08 dB worse than attempt 2. The RT share fell from 9.1% to 7.4%, but LOA reached only 104 mV against 115 mV, and the pair share rose from 42.3% to 46.4%. Not kept.

## State

The committed design is attempt 2. `signoff sim signoff/bhmix.toml noise` on its extracted netlists gives 13.13 dB (typ), 13.98 dB (slow), 12.45 dB (fast), 13.47 dB (slow_lowres) and 13.03 dB (fast_highres), so the row is met at every corner with 0.02 dB to spare at the slow corner. A further step of the same kind needs headroom that 1.08 V barely leaves: at the slow corner the lowest tail drain-source voltage is 0.122 V, and VB sits at 0.988 V, 92 mV below the supply, across the VB generator's pass device.

## State after the referral to the transient gain

The figures above divide the output noise by the source's signal sidebands as the frozen runs see them, at 10 MHz, where the pairs show no roll-off. Since commit ebecd9c the noise bench refers them to the conversion of its own transient with the real LO (`doc/noise.md`), and the same design reads 13.85 dB (typ), 14.88 dB (slow), 13.05 dB (fast), 14.37 dB (slow_lowres) and 13.57 dB (fast_highres) from `signoff run signoff/bhmix.toml --only spec` at that commit. Attempt 2 met the row only by the frozen denominator. The row misses at slow by 0.88 dB and at slow_lowres by 0.37 dB, and stands open in `signoff/pending`. No resizing was done with this change, because the layout must first be extracted with resistance, which moves every figure.

## State after resistance extraction

The layout was redrawn with the pairs interleaved and every bias strap under 2 Ω, and the block is now extracted with resistance and capacitance. The same sizes read 14.61 dB (typ), 15.60 dB (slow), 13.86 dB (fast), 15.30 dB (slow_lowres) and 14.18 dB (fast_highres) from `signoff run signoff/bhmix.toml` at commit 7c6f40a (doc/noise.md, Results). The row misses at every corner but fast, by 1.60 dB at slow. The transient gain is about 0.6 dB below the first layout's, and the extracted wiring adds 5.3 to 6.1% of the output noise. No resizing was done with the layout, and the attempts above were made on the first layout with capacitance only.

## Probes on the interleaved layout

Two probes sized the levers of the budget before the attempts. Each ran on a copy of commit 447f903 with one change, with `make netlist layout views`, `signoff run signoff/bhmix.toml --only drc,lvs,pex` (both passed), `signoff sim signoff/bhmix.toml noise --corner slow -j 1` and `signoff sim signoff/bhmix.toml conversion -j 2` at the corners named.

| Probe | Change | NF at slow (dB) | gain at slow (dB) | IDD slow / fast (mA) | lowest tail VDS at slow (V) |
|---|---|---|---|---|---|
| start | none (commit 7c6f40a) | 15.60 | 10.43 | 2.617 / 3.779 | 0.109 |
| more current | `tail_ref_mult` 11 to 13, about 18% more tail and bleeder current | 15.04 | 11.74 | 3.033 / 4.393 | 0.081 |
| fewer units | 16 units in 2 rows for each transistor, the generator's array called with two rows | 15.80 | 10.27 | 2.589 / not run | 0.097 |

More current takes 0.57 dB off the NF at slow and adds 1.3 dB of gain, since RL stays, but the fast corner then draws 4.39 mA and the tails lose another 28 mV of headroom at slow. The current lever therefore works only together with a narrower spread over the corners. Half the units lower the pairs' capacitance (the frozen gain lies 1.09 dB above the transient one, against 1.37 dB), but the base resistance doubles, and the NF rises by 0.19 dB.
