# A bias for −40 °C to +85 °C

This records the first attempt at the bias of issue 17. It lives on the branch `bias-temperature` and is not on main, because its extracted netlist misses the output offset row at every corner and its review found blocking cases (doc/design_review.rst, Review of the temperature bias). The problem it answers is described in doc/bhmix.md (Temperature).

## The candidate

| Part | Change |
|---|---|
| CTAT current | xrc (rppd, 0.5 µm × 156 µm) carries VBE of the reference's diode xqn1, copied onto it by an NMOS pair (xmca on NB1, xmcb on NCX) whose tail xmct bounds the current. The pair's output feeds the PMOS diode xmcd, which xmcp mirrors into xrc. About 9 µA, falling about 1700 ppm/K against the rppd. |
| tail current | NTAIL is fed by 4 PTAT and 7 CTAT units (xmp3a/b, xmc3a/b), half from each side of the axis, so that IQ rises about 6% from 27 °C to +85 °C instead of about 20%. |
| VB target | one PTAT and two CTAT units into a 66 µm xrtg, close to flat in temperature. |
| VB generator | a pass device of 10 fingers, the NAMP sink xms three times as wide as before, a 2 × 7 µm diode xmp6 and a PTAT pull-up xmpu on PG, so that VB reaches about 1.05 V at −40 °C and 1.08 V against 1.00 V before. |
| start-up | xms2 senses NSU, a PTAT-only NMOS diode (xmp8, xms4), because NTAIL is held up by the CTAT branch even with the reference off. |
| output common mode | xrcp and xrcn (51 kΩ each) sense the outputs, an NMOS pair compares them with 0.62 VDD from xrx1 and xrx2, and its current, mirrored 2:1 in two halves (xmfma/b), is taken off the bleeder reference. The bleeders are 32 fingers on a one-finger reference, so with no correction they would carry all of IQ. |
| loads, bleeders, tails | RL 9.4 µm (was 7.8 µm), bleeder source resistors 12.5 µm of the 0.5 µm unit, tail degeneration unit 5.0 µm (was 8.0 µm). |

The NTAIL and NBL currents enter in halves from both block edges (layout/bhmix.py, `BALANCED`). With both fed from one side, the currents ran along the channel tracks past one tail's gate and one bleeder's gate, which gave DA − DB = 0.111 mV and an output offset of −0.77 mV with the LO off at typ. Fed from both sides, the same operating point gives −0.008 mV and −0.199 mV. These operating points were scratch runs of the branch's two extracted netlists with the LO source shorted and the RF bases tied through 5 Ω, and name no committed command.

## Figures on the extracted netlist

Branch commit 04310b2, `make netlist layout reduced`, then `signoff sim signoff/bhmix.toml conversion --corner CORNER --at temp=T --at vdd=V` for the crossings and `signoff sim signoff/bhmix.toml conversion --corner typ,slow,fast,slow_lowres,fast_highres -j 5` for the corners. DRC, LVS and pex pass (`signoff run signoff/bhmix.toml --only drc,lvs,pex`).

| Corner, temperature, supply | Gain (dB) | IDD (mA) | Lowest emitter (V) | Tail margin (V) | Output offset (mV) |
|---|---|---|---|---|---|
| typ, 27 °C, 1.2 V | 13.12 | 3.357 | 0.238 | 0.041 | 0.514 |
| slow, 27 °C, 1.08 V | 12.51 | 2.939 | 0.214 | 0.027 | 0.721 |
| fast, 27 °C, 1.32 V | 13.73 | 3.854 | 0.251 | 0.047 | 0.392 |
| slow_lowres, 27 °C, 1.08 V | 12.45 | 3.562 | 0.214 | 0.021 | 0.423 |
| fast_highres, 27 °C, 1.32 V | 13.70 | 3.180 | 0.246 | 0.048 | 0.621 |
| slow, −40 °C, 1.08 V | 14.33 | 2.782 | 0.175 | 0.014 | 0.604 |
| slow_lowres, −40 °C, 1.08 V | 14.41 | 3.358 | 0.173 | 0.006 | 0.347 |
| typ, −40 °C, 1.08 V | 14.60 | 3.128 | 0.181 | 0.012 | 0.422 |
| typ, +85 °C, 1.08 V | 10.75 | 3.470 | 0.247 | 0.026 | 0.502 |
| fast, +85 °C, 1.08 V | 10.94 | 3.960 | 0.256 | 0.027 | 0.351 |
| fast_highres, +85 °C, 1.08 V | 11.13 | 3.272 | 0.252 | 0.030 | 0.591 |

Gain, supply current, emitter headroom and tail margin hold everywhere, but with little room: 0.75 dB of gain at typ +85 °C, 1% of supply current at fast +85 °C, 3 mV of emitter headroom and 6 mV of tail margin at slow_lowres −40 °C. The output offset misses its 0.2 mV row at every case. The schematic reads 0.000 to 0.002 mV, so the offset comes from the layout.

## Open problems

1. The output offset grows with the LO. On the typ deck of the run above, with the RF sources set to zero and read from 80 ns to 120 ns, it was −0.19 mV with the LO off, 0.05 mV at half the LO amplitude and 0.51 mV at full amplitude. Forcing VCM to a fixed voltage moved it by 0.003 mV, so the common-mode loop is not its cause. These were scratch edits of that deck with `ngspice -b` and name no committed command. The block on main reads 0.007 to 0.113 mV with the LO on at the five corners, and 0.046 mV in the same edited deck on its own extracted netlist. On the candidate, the bleeder sources differ by 23 µV with the LO on, which accounts for about 0.14 mV, while the supply at the two loads and at the two bleeders differs by under 5 µV, the bleeder gates by 5 µV and the tail sources by 9 µV. The rest, about 0.37 mV, is a difference of about 0.3 µA between the collector currents of the two outputs. On the schematics, 2 fF from EA to OUTP alone moves the offset by −0.114 mV on main and −0.151 mV on the candidate, and 1 Ω in series with one load by −0.41 and −0.30 mV, so the candidate is not much more sensitive than main. The coupling capacitances between EA, EB, LOA, LOB, VB, NBL and the outputs in the two extractions agree within 0.4 fF. These were scratch runs with the same edits and name no committed command. The cause was not found.
2. The operating point of the candidate at −40 °C fails in ngspice for small changes of its sizes, with NaN in the self-heating node of an npn13G2. Turning the self-heating off in the cells of one failing case made it converge, which points at the VBIC card's thermal node during gmin stepping. The block on main converged in every case tried. Of the loops added, the CTAT amplifier made the solve fragile and the bounded version above made it less so, but no option of ngspice (`noopiter`, `gmin`, `gminsteps`, `rshunt`) or `.nodeset` fixed every case. The cases of the table above all converged.
3. NF gets worse. `signoff sim signoff/bhmix.toml noise --corner typ,slow -j 2` on the same extracted netlist gives 14.51 dB at typ and 15.21 dB at slow, against 14.06 and 14.83 dB on main (doc/noise.md), with the tails at 25.8% and 27.2% of the output noise (main 22.4% and 23.7%). The review's estimate was +0.44 and +0.35 dB at 27 °C and 14.4 to 14.9 dB at +85 °C (case 30). NF at the temperature ends was not run.
4. The common-mode loop has a dc loop gain of 3 to 6 and rings at about 55 MHz after the LO starts, settling in about 42 ns (case 31), which issue 27's 10 ns does not allow.
5. The supply current at fast, +85 °C is 3.96 mA after extraction, 1% under the limit. An earlier, uncommitted state of the branch, with tail mirrors of 5 µm fingers fed from one side and an 8-finger pass device, read 3.81 mA at the same case. The 2.5 µm fingers of the split mirrors are the likely cause, which was not checked on its own.
