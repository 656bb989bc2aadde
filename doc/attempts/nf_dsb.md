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

The DSB noise figure is measured by the `noise` command bench on the extracted netlist (`irismixsizer.noise_engine`). The limit is 14 dB at every corner. The starting point is the design of `design/bhmix.sizes.toml` before the attempts below, with the figures from a `signoff run signoff/bhmix.toml` of that design. It was never committed, because commit 4b313fe, the first to hold the design, already holds attempt 2, which differs from it in the tail source resistors (8.0 µm in place of 5.3 µm) and the VB target resistor (224 µm in place of 200 µm).

| Corner | nf_dsb_db | pairs | tails | bleeders | RT | source | loads |
|---|---|---|---|---|---|---|---|
| typ | 13.48 | 40.7% | 26.1% | 13.8% | 10.2% | 5.3% | 3.5% |
| slow | 14.36 | 39.6% | 28.2% | 14.9% | 8.5% | 4.4% | 3.9% |
| fast | 12.77 | 41.2% | 24.3% | 12.9% | 11.9% | 6.1% | 3.2% |
| slow_lowres | 13.78 | 42.5% | 24.6% | 14.0% | 10.1% | 4.8% | 3.6% |
| fast_highres | 13.41 | 38.9% | 27.9% | 13.8% | 10.1% | 5.5% | 3.5% |

The shares are of the total output noise at 10 MHz. Only the slow corner misses, by 0.36 dB, so an attempt needs about 8% less added noise there. The tail current at the slow corner is 16% below typical, because the reference follows 1/R of the rppd corner and the MOS corner, which sets IQ RL constant for the gain but raises every noise source relative to the signal.

Each attempt below changes one thing from the starting point and is measured at the slow corner with `signoff sim signoff/bhmix.toml noise --corner slow` on the extracted netlist, in a copy of the work tree before commit 4b313fe.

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

The committed design is attempt 2 (commit 4b313fe). `signoff sim signoff/bhmix.toml noise` on its extracted netlists, in the work tree of that commit, gives 13.13 dB (typ), 13.98 dB (slow), 12.45 dB (fast), 13.47 dB (slow_lowres) and 13.03 dB (fast_highres), so the row is met at every corner with 0.02 dB to spare at the slow corner. A further step of the same kind needs headroom that 1.08 V barely leaves: at the slow corner the lowest tail drain-source voltage is 0.122 V, and VB sits at 0.988 V, 92 mV below the supply, across the VB generator's pass device.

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

## Attempt 4: a ΔVBE reference for a narrower current spread

The subthreshold MOS beta multiplier was replaced by a ΔVBE cell of two npn13G2 (one and eight emitters) under the PMOS mirror, with the rppd resistor in the larger one's emitter, so that the tail current no longer follows the MOS corner (doc/bhmix.md, Circuit). xrref was sized on the extracted netlist for 3.77 mA at fast. From `signoff run signoff/bhmix.toml` at each commit:

| Corner | IDD (mA), 7c6f40a / 6977dc8 | gain (dB) | NF DSB (dB) | lowest tail VDS (V) |
|---|---|---|---|---|
| typ | 3.173 / 3.283 | 11.46 / 11.88 | 14.61 / 14.46 | 0.153 / 0.157 |
| slow | 2.617 / 2.831 | 10.43 / 11.29 | 15.60 / 15.23 | 0.109 / 0.110 |
| fast | 3.779 / 3.770 | 11.98 / 11.98 | 13.86 / 13.87 | 0.179 / 0.179 |
| slow_lowres | 3.223 / 3.412 | 10.47 / 11.09 | 15.30 / 15.08 | 0.106 / 0.106 |
| fast_highres | 3.064 / 3.117 | 11.85 / 12.11 | 14.18 / 14.10 | 0.173 / 0.176 |

The spread of the supply current narrowed from +19%/−18% to +15%/−14% about typical, and slow gained 8% of current, 0.86 dB of gain and 0.37 dB of NF. What still spreads is the rppd corner (±10%), which the gain needs, the tails' low drain-source voltage at 1.08 V and the PMOS mirrors over the supply. Kept.

## Attempt 5: gate wiring and base-to-emitter coupling in the layout

Deleting the extracted capacitors of one class of nets at a time from the slow corner's netlist of commit 7c6f40a, and running the noise bench on each copy, ranked the couplings that cost transient gain. The figures are the changes against 15.605 dB and 10.435 dB.

| Capacitors deleted | Count | Gain (dB) | NF (dB) |
|---|---|---|---|
| every one touching EA or EB | 96 | +0.683 | −0.600 |
| EA and EB to RFP and RFN | 16 | +0.536 | −0.476 |
| every one touching LOA or LOB | 84 | +0.299 | −0.288 |
| RF to LO | 16 | +0.109 | −0.101 |
| emitter to LO | 16 | +0.108 | −0.103 |
| LO to output | 16 | +0.100 | −0.094 |
| RF to output | 16 | −0.289 | +0.252 |

The layout was then redrawn in four steps: the tail and bleeder gate bars on two contact rows under a 2 µm strap with Metal2 plates and 8 µm NTAIL and NBL tracks (the resistance between the two tail gates fell from 52 Ω to 1.3 Ω), the bases out of the array on TopMetal1 alone, and the unit's base and collector plates kept clear of the emitter plate (EA to RFP from 71.7 fF to 42.2 fF). At slow the NF fell from 15.60 to 14.99 dB, the gain rose from 10.43 to 10.85 dB and the wiring share fell from 5.3% to 1.2% (`signoff run signoff/bhmix.toml` on the layout alone, before attempts 4 and 6). The systematic output offset, however, rose to 0.23 mV at fast, over the 0.2 mV row, and with attempts 4 and 6 added it read 0.199 to 0.226 mV at four corners, three of them over the row. With the LO off, an operating point of the fast extracted netlist already gives −0.22 mV across the outputs, so the offset is static. The two bleeder sources and the two load ends agree within 0.04 mV, and a Metal4 layer stacked on both output buses left the offset where it was (0.240 mV at fast), so its cause was not found. Not kept, because the offset row must hold. The redrawn layout is in the history of main (commits e84f738 to 1da10b4, reverted in a8498be).

## Attempt 6: bleeder degeneration and LO drive

The bleeder source resistors were lengthened and the bench LO raised, each measured at slow on the R and C extraction of a copy of commit 7c6f40a with the change (`signoff sim signoff/bhmix.toml noise --corner slow` and `conversion --corner slow`, before attempt 4):

| Step | NF at slow (dB) | gain (dB) | bleeder VSD (V) | offset at slow (mV) |
|---|---|---|---|---|
| start, 9.6 µm and 0.65 V | 15.605 | 10.43 | 0.263 | 0.153 |
| bleeder 11.5 µm | 15.498 | 10.50 | 0.252 | 0.117 |
| bleeder 13.4 µm | 15.415 | 10.61 | 0.251 | 0.093 |
| bleeder 15.4 µm | 15.349 | 10.75 | 0.261 | 0.076 |
| bleeder 13.4 µm, LO 0.751 V | 14.862 | 10.89 | 0.253 | 0.169 |
| bleeder 9.6 µm, LO 0.751 V | 15.069 | 10.72 | 0.265 | 0.222 |
| bleeder 10.5 µm, LO 0.751 V | 15.011 | 10.75 | 0.259 | 0.201 |
| bleeder 10.5 µm, LO 0.70 V | 15.227 | 10.65 | 0.258 | 0.177 |

At 13.4 µm the bleeder PMOS leaves saturation at fast and fast_highres (VSD 0.196 V against a saturation voltage of 0.210 V at fast, from an operating point with the LO off), and the bleeder reference's sink loses its headroom at slow, so the split moves from 22/32 of IQ. At 10.5 µm the PMOS keeps 13 to 74 mV of margin at every corner. On this layout a harder LO helps, against attempt 1 on the first layout, because the transient gain rises with it, but it also raises the systematic offset, and 0.70 V is the largest drive that keeps it under 0.2 mV with the 10.5 µm bleeder. RT was lowered too (16 and 18 µm wide with 73 µm coupling capacitors), but the LO at the bases fell with it, since the 25 Ω of the LO port sets it, and the NF rose at every drive tried. Kept at 10.5 µm and 0.70 V.

## State after the redesign

The committed design holds attempts 4 and 6 on the layout of commit 7c6f40a. `signoff run signoff/bhmix.toml` at commit a8498be gives 14.06 dB (typ), 14.83 dB (slow), 13.47 dB (fast), 14.61 dB (slow_lowres) and 13.76 dB (fast_highres), so the row misses at three corners, by 0.83 dB at slow, and stays open in `signoff/pending`. The other targets of the redesign are met at every corner: gain at least 11.40 dB, IIP3 at least −4.14 dBm and a supply current of at most 3.770 mA (doc/bhmix.md, Operating point).

What is left, at slow, against the budget at the top of this file:

| Step | Expected | Measured |
|---|---|---|
| NTAIL wiring | −0.2 dB | −0.35 dB in attempt 5, not kept for the offset; the committed layout still has it (wiring 5.5%) |
| layout capacitance | −0.3 to −0.6 dB | about −0.3 dB in attempt 5, not kept for the offset |
| current spread | −0.5 to −0.8 dB | −0.37 dB, with 8% more current at slow |
| bleeder degeneration | −0.2 dB | about −0.1 dB at 10.5 µm, the most that keeps the PMOS saturated at fast |
| RT | −0.2 dB | worse at every size tried, because the LO port sets the LO at the bases |
| LO drive (not in the budget) | | about −0.4 dB at 0.70 V, limited by the output offset |

Attempt 5 showed that the layout alone is worth about 0.6 dB at slow, which with the committed sizes would bring slow near 14.2 dB and typ under the limit. It stands on finding the static output offset that came with it. The remaining distance then lies in the current, which the 4 mA limit at fast caps once the rppd spread is kept for the gain, and in the tails, whose degeneration has no headroom left at 1.08 V while they sit below saturation at the LO peaks.
