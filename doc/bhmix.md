# bhmix

`bhmix` is a balanced bipolar harmonic mixer for a direct-conversion receiver with a 1.2 GHz LO and a 2.4 GHz RF input. Two npn13G2 differential pairs share one single-ended LO and split one balanced RF input. Pair A has one base on LOA and the other on RFP, and pair B has one base on LOB and the other on RFN. With a normalised LO x and a normalised RF δ at each pair, the outputs carry tanh(x − δ) − tanh(x + δ), so the LO leakage and every even power of δ cancel while the wanted term, which converts RF at 2 f_LO to baseband, adds. This is the single balance of the test chip in Section 4 of "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers".

The trim DAC and its ports (TRIM0 to TRIM5 and TRIMH) are not part of the block yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V ±10% |
| VSS | supply | ground, substrate and guard ring |
| LO | input | single-ended LO, 1.2 GHz, ac-coupled on chip through two MIM units for each pair |
| RFP, RFN | input | balanced RF, 2.4 GHz, dc-coupled |
| OUTP, OUTN | output | baseband, differential |

RFP and RFN must be driven through a low-resistance winding between them (a balun or transformer secondary) that has no dc path to ground or to any supply. The RF bases take their common mode from VB through 2 kΩ, so a source that sets its own dc level moves the pair bias. An LNA with inductor loads to VDD, connected directly, pulls both RF bases to VDD, pulls VB up through the 2 kΩ resistors and leaves the pairs switched towards the RF side. In a probe of the schematic at the typical corner, RFP and RFN sat at 1.200 V, VB rose from 1.010 V to 1.147 V and the supply current rose to 4.94 mA. Series capacitors do not help either, because the pair passes a baseband voltage at its inputs with the gain c0, so a high baseband source resistance adds its noise at (c0/η)² times its value.

## Circuit

| Part | Devices | Function |
|---|---|---|
| pairs | 4 × 32 npn13G2 units (Nx = 1), repeated instances | switching pairs, 8 dummy units in the array |
| loads | rppd RL, one for each output | conversion gain |
| bleeders | sg13_lv_pmos with an rppd source resistor, one for each output | supply most of the collector current, so that RL carries only the difference |
| tails | sg13_lv_nmos with an rppd source resistor, one for each pair | tail current IQ |
| LO coupling | two cap_cmim units from LO to each of LOA and LOB, and rppd RT from LOA and LOB to VB | keep the LO source off the base bias |
| RF bias | 2 kΩ rppd from RFP and RFN to VB | common mode of the RF bases |
| reference | two npn13G2 (one and eight emitters) under a PMOS mirror, the larger with an rppd emitter resistor, and a start-up branch | reference current close to VT ln 8 / R |
| mirrors | PMOS mirrors from the reference into the tail reference, the VB target and the VB amplifier | every current in proportion to the reference |
| tail reference | one 10 µm NMOS finger with one unit of the tail degeneration, at 11 times the reference current | sets NTAIL; each tail is 32 such units in width |
| tail units | NMOS on NTAIL with one degeneration unit: the replica tail, the bleeder reference sink and the VB sink | one unit of tail current (IQ / 32) each |
| bleeder reference | PMOS diode with one unit of the bleeder's source resistor, fed by one tail unit | each bleeder is 22 such units, so it carries 22/32 of IQ at every corner |
| VB generator | one replica unit on a replica tail, an error amplifier, a PMOS pass device, a one-unit sink and 25 pF of MIM decoupling | VB = VBE + a target emitter voltage |

The reference current is set by an rppd resistor, and every load, degeneration and target resistor is rppd too, so IQ RL and the target emitter voltage do not move with the resistor corner. The reference is a ΔVBE cell. xqn1, with one emitter, is diode-connected on the output of the PMOS mirror, and xqn2, with eight emitters, carries the mirror's input current through xrref, so the current is nf VT ln 8 / R (nf = 1.018 in the kit's model) and does not move with the MOS corner. The subthreshold MOS beta multiplier that it replaced in commit 0472c38 moved by −6% at ss and +5% at ff at a fixed supply. The remaining spread is the rppd corner (±10%), the tails' low drain-source voltage at 1.08 V, which leaves them 4% short of the reference unit, and the PMOS mirrors over the supply range (about ±1.2%). The cell's ΔVBE is only 55 mV, so every millivolt dropped between xqn2's emitter, xrref and xqn1's emitter moves the current by 1.8%. The extracted NS2 wire (47 Ω) and the VSS rise at xrref take about 1.5% in the extraction of commit 6977dc8, and xrref is sized on the extracted netlist.

The start-up branch senses NTAIL. A small NMOS on NTAIL holds the start-up gate low whenever the tail reference carries current, and a weak long PMOS pulls it up otherwise, which turns on the device that pulls PB down. An earlier version, before commit effd3e8, sensed NB1 with a device as wide as the reference's. In a layout with 40 µm fingers its leakage held the start-up gate at 0.32 V at fast_highres, where the operating point settled at 0.73 mA instead of 3 mA.

Every MOS finger is 10 µm wide or less, and the sizes schema refuses wider ones. A probe of the kit's sg13_lv models at fixed bias, made before commit effd3e8, showed that a single finger does not scale with its width above about 10 µm: a 55 µm PMOS finger carried 1.2 times the current of a 5 µm one, and a 40 µm NMOS finger 6 times that of a 10 µm one. An attempt with 40 µm fingers to cut simulation time put every corner into a wrong bias state.

The sizes schema (`irismixsizer/sizes.py`) holds every entry to a range: the kit's drawing rules and PCell limits for the devices, what the layout script draws for the array and MIM counts, and the least emitter-base breakdown of npn13G2 for the bench LO and RF levels. `sizes.py` gives each range with its source.

The VB generator keeps the lowest emitter voltage of the pairs at the target. The replica unit runs at the full tail current of one unit (IQ / 32), which is the current of a conducting unit at the LO trough, and its emitter is compared with a target voltage made by the reference current in an rppd resistor. The amplifier is a PMOS pair with a diode load, whose current is mirrored into a PMOS diode that drives the pass device as a current mirror. Every node of the loop other than VB is at low impedance, so the VB decoupling sets the dominant pole. An earlier version with a two-stage amplifier driving the pass gate from a high-impedance node, before the first commit of the block (e7642b4), oscillated at about 1.7 MHz with ±45 mV on VB after a supply ramp. The sink sets the pass device's minimum current, so that its leakage at the fast corner cannot lift VB.

VB must also be a low impedance at the LO frequency, because the LO current of both pairs returns through RT into VB. With 5.4 pF of decoupling, VB moved with the LO and LOA reached twice the intended swing. The 25 pF now fitted is about 5 Ω at 1.2 GHz. It is drawn as four 65 µm MIM units, two of them at the VB end of each RT, so that the LO current of each pair returns to VSS next to its own RT.

## Operating point

From `signoff run signoff/bhmix.toml` at commit a8498be, on the netlists that Magic extracted with resistance and capacitance, with the LO on at 0.70 V peak open-circuit from 50 Ω (about +0.9 dBm available). Levels are averages over the conversion bench's window (doc/benches.md), and NF is the noise bench's DSB figure (doc/noise.md). Each `signoff run` writes the figures it judged to `spec/table.md`.

| Corner | IDD (mA) | gain (dB) | IIP3 (dBm) | NF DSB (dB) | LOA peak (mV) | VB (V) | lowest emitter (V) | outputs (V) | bleeder VSD (V) | lowest tail VDS (V) | output offset (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 3.284 | 12.09 | −3.70 | 14.06 | 122.2 | 1.046 | 0.243 | 0.672 | 0.268 | 0.156 | 0.039 |
| slow | 2.832 | 11.52 | −3.54 | 14.83 | 126.8 | 0.998 | 0.188 | 0.545 | 0.299 | 0.108 | 0.113 |
| fast | 3.770 | 12.13 | −4.14 | 13.47 | 117.7 | 1.067 | 0.270 | 0.806 | 0.236 | 0.178 | 0.007 |
| slow_lowres | 3.412 | 11.40 | −3.73 | 14.61 | 117.5 | 0.996 | 0.185 | 0.537 | 0.312 | 0.104 | 0.053 |
| fast_highres | 3.117 | 12.20 | −4.04 | 13.76 | 127.1 | 1.061 | 0.266 | 0.813 | 0.226 | 0.174 | 0.060 |

The bleeder VSD and the lowest tail VDS are the lower of the two sides. The supply current spreads by +15% and −14% about the typical value. The tail current follows 1/R of the rppd reference (±10%), by design, since the gain depends on IQ RL, and the fast corner stays 6% below the 4 mA limit. The DSB noise figure misses its 14 dB limit at typ, slow and slow_lowres, and the row is open in `signoff/pending` (doc/attempts/nf_dsb.md). At slow and slow_lowres the tails reach 0.104 to 0.108 V of drain-source voltage at the LO peaks, below their saturation voltage of about 0.14 V. The gain flatness over ±3 dB of LO (a stretch row of 1 dB) is 1.47 to 1.99 dB, so that stretch row is missed at every corner.

## Temperature

The specification names no temperature range, and its five corners sit at 27 °C. The project takes −40 °C to +85 °C, the usual industrial range of a receiver front end, and treats its ends as the crossings' cold and hot: slow, slow_lowres and typ at −40 °C and 1.08 V, and typ, fast and fast_highres at +85 °C and 1.08 V. The block as built does not work over that range, and the bias that mends it is not landed yet (issue 17, `signoff/pending` row `study:crossings`).

The ΔVBE reference makes every current proportional to absolute temperature. That holds gm and so the gain, but IQ RL and the bleeders' share rise with it, so the outputs fall by about 3 mV/K at 1.08 V until the pairs' base-collector junctions saturate them. The VB generator also runs out of headroom at 1.08 V: its pass device leaves VB about 80 mV under the supply at every temperature, so at −40 °C, where the pairs' VBE is about 0.1 V higher, the emitter node falls below the 0.17 V row. The conversion bench on the R and C netlist of commit a22f0d7 (`make netlist layout reduced`, then `signoff sim signoff/bhmix.toml conversion --corner CORNER --at temp=T --at vdd=1.08`) gives:

| Corner, temperature | Gain (dB) | IDD (mA) | Lowest emitter (V) | Lowest tail VDS (V) | Tail margin (V) | Output offset (mV) |
|---|---|---|---|---|---|---|
| slow, −40 °C | 10.35 | 2.102 | 0.125 | 0.070 | −0.041 | 0.193 |
| slow_lowres, −40 °C | 10.27 | 2.532 | 0.124 | 0.069 | −0.047 | 0.004 |
| typ, −40 °C | 10.60 | 2.366 | 0.135 | 0.077 | −0.040 | 0.058 |
| typ, +85 °C | −3.84 | 3.835 | 0.237 | 0.130 | −0.042 | 0.005 |
| fast, +85 °C | −4.01 | 4.348 | 0.251 | 0.140 | −0.036 | 0.062 |
| fast_highres, +85 °C | −4.07 | 3.618 | 0.255 | 0.144 | −0.025 | 0.008 |

The tail margin is VDS − VDSsat of the tails with the PSP model's own saturation voltage (doc/benches.md, Tail saturation margin). At the five corners the same bench at commit 77f508e (`signoff sim signoff/bhmix.toml conversion --corner typ,slow,fast,slow_lowres,fast_highres -j 2`) gives 0.011 V at typ, −0.031 V at slow, 0.030 V at fast, −0.041 V at slow_lowres and 0.032 V at fast_highres, so the row `tail_margin` is printed but gates nothing until the bias lands. The start-up bench passes at all five corners at −40 °C and at +85 °C on the same netlist (`signoff sim signoff/bhmix.toml startup --corner typ,slow,fast,slow_lowres,fast_highres --at temp=-40,85 -j 2`, every figure under 0.001% of supply current and 0.012 mV of VB).

The candidate bias of the branch `bias-temperature` (commit 04310b2) is described with its extracted figures and its open problems in doc/attempts/temperature_bias.md. Its review is in doc/design_review.rst (Review of the temperature bias).

## Extraction

Every figure of the block is taken on the netlist that Magic extracts with resistance and capacitance (`parasitics = "rc"` in the cell's entry of signoff/bhmix.toml, `signoff extract` in `make reduced`). `irismixsizer reduce` then drops each parasitic resistor that the rest of its net bypasses within 0.1% of its value, and signoff simulates the result (`extracted = "build/reduced/bhmix.spice"`). Magic meshes the large nets, VSS above all, with resistors of 10 kΩ to 1e15 Ω beside paths of a few ohms, and those resistors set most of the solver's work in every transient. The reduction keeps every device and every capacitor as Magic extracted them. It stops with an error if the resistance between any two device terminals of a net moves by more than 0.5%, or if a node that holds a capacitor, a device terminal or a port loses its resistive path to its net. Each drop and each pair is solved by eliminating nodes on the conductances alone, which keeps its accuracy from 1 mΩ to 1e15 Ω, so a resistor that is the only path to a node is never dropped. On the layout of commit ab23c34 (`make netlist layout reduced`) it drops 625 of 1681 resistors, and the largest move over the 7458 pairs of device terminals is 0.143%, between two substrate taps of VSS (doc/ci_budget.md, Reduced netlist and step). The first line of the reduced netlist names the GDS that Magic extracted by its SHA-256, and the wires bench of every signoff run stops when it is not the GDS being judged. Magic gives no resistance to the wires that reach an npn13G2, so the base, emitter and collector wiring of the pairs and of the VB replica is in the netlist with its capacitance only. The project's own check `irismixsizer.wires` computes those paths from the GDS and the rows `wire_*` hold them under their budgets (doc/wires.md), and `signoff/pending` records the gap in a row whose reason starts with 'tool:'. The extraction holds no inductance and no substrate network. No second extractor has been run on the block.

## Bench conventions

| Quantity | Definition |
|---|---|
| LO source | 50 Ω single-ended with a 50 Ω termination to VSS |
| RF source | 50 Ω through a balun of coupled inductors (10 nH, k = 0.999), so the pins see a few ohms at baseband |
| baseband load | 1 pF from each output to VSS and 20 kΩ across the outputs |
| start-up | VDD ramped from 0 V with every node discharged (`uic`), in 20 ns and in 2 µs, with the LO off |

The windows, the time step and the definition of every figure are in doc/benches.md.

The start-up bench passes at every corner. The start-up branch is needed by the ΔVBE reference: in a probe with the start-up device's gate tied to VSS, the block stayed off (79 nA) after a 20 ns ramp at the typical corner. Only that corner was probed. The MOS reference that came before it started without the branch in the same probe.

## Layout

The layout is generated by `make layout`, which runs the KLayout script `layout/bhmix.py` on the generated netlist. The script holds the floorplan and the wiring. The device parts (the array unit, the MOS with its gate bar and body ties, the rppd and cmim cells, the MOS-over-resistor legs, via arrays and stacks) are in `layout/parts.py`, and every device is drawn by the kit's SG13_dev PCells.

The floorplan is mirror-symmetric about the vertical axis of the pair array, with pair A to the left and pair B to the right of every mirrored item. From the bottom up it holds the VSS bus, the VTG resistor, the NMOS row with its channel, the RF buses, the guard ring around the array with the emitter and collector buses inside it, the LO buses, the VB bus, the PMOS row with its channel below it and the VDD bus. The LO coupling of each pair stands at the array's side edge: its two MIM units next to the ring, RT beside them and the pair's half of the VB decoupling at RT's VB end.

| Part | Placement |
|---|---|
| pair array | 4 rows of 34 columns, one transistor in each column, a dummy column at each end; the left half from the axis outwards is A1 B1 A2 B2 B2 A2 B1 A1 A2 B2 A1 B1 B1 A1 B2 A2 and the right half is its mirror with A and B swapped, so every transistor has its centroid on the axis and the same second moment |
| column wiring | base spine on Metal1 to Metal5 with a 5 µm TopMetal1 strap, collector spine on Metal1 and Metal2, emitter spine on Metal3; LO bases up to TopMetal2 buses above the array, RF bases down to TopMetal2 buses below it |
| tails, unit legs | NMOS row: xmta, xmbs, xmtr (on the axis), xmvs, xmtb, each MOS above its source resistor; xmtrep in a flank, xqn2 next to the axis with xrref beside it and xqn1 in the left flank |
| bleeders | PMOS row: xmbp with xrbp and the load xrlp, xmblr with xrbr on the axis, xmbn with xrbn and xrln mirrored |
| LO coupling | xca_0, xca_1, xrta and xcvb_0, xcvb_1 at the left edge; xcb_0, xcb_1, xrtb and xcvb_2, xcvb_3 mirrored at the right edge |
| bias | the remaining NMOS and PMOS devices in the row flanks, joined by Metal3 channel tracks and Metal4 trunks at the block edges |

The wiring budgets and how each is met:

| Net | Budget | Drawn |
|---|---|---|
| tail and bleeder source to its resistor (DA, DB, SBP, SBN) | under 2 Ω | source fingers strapped on a Metal2 bus that covers the resistor's contact bar, three cuts on every finger and a row of cuts along the bar |
| unit legs (DR, DBS, DREP, DVS, SBR) | under 2 Ω | the single source finger widened on Metal1 and run straight into the resistor's bar |
| xqn2 to xrref (NS2) | no budget | 47 Ω in the extraction of commit 6977dc8, about 0.2 mV of the 55 mV ΔVBE; xrref is sized on the extracted netlist |
| RT to VB and its decoupling | under 2 Ω | both RT ends stacked from Metal1 to TopMetal1 over 13 µm; the VB end joins the decoupling's top plates on TopMetal1 |
| RT or RF pin to the farthest base | under 2 Ω | 14 µm TopMetal2 buses, TopVia2 arrays into 5 µm TopMetal1 column straps, cuts on every layer along each base spine |
| trim DAC to RT | Kelvin connection | the RT end pads leave Metal2 to Metal4 free at their outer ends for separate force and sense lines |

Hand estimates from the kit's typical sheet and cut resistances (Metal1 110 mΩ/sq, Metal2 to Metal5 88 mΩ/sq, TopMetal1 18 mΩ/sq, TopMetal2 11 mΩ/sq, 9 Ω for each Via1 to Via4, 2.2 Ω for each TopVia1, 1.1 Ω for each TopVia2, 17 Ω for each contact; "SG13G2 Process Specification", sections 2.13 and 2.14):

| Path | Estimate |
|---|---|
| xmta source to xrda | 0.44 Ω: 17 source fingers with 29 contacts, 2.3 Ω of finger metal and three Via1 each (0.035 + 0.135 + 0.18 Ω), 132 Via1 on the bar (0.07 Ω) |
| xmbp source to xrbp | 0.72 Ω: 12 source fingers (0.05 + 0.19 + 0.25 Ω), 46 Via1 on the bar (0.2 Ω) |
| unit leg source to its resistor | 1.1 Ω: 29 contacts (0.6 Ω), 10 µm of 0.96 µm Metal1 fed along its length (0.38 Ω), 1.2 µm of strap (0.14 Ω) |
| RT end pad, Metal1 to TopMetal1 | 0.27 Ω: 216 cuts on each of Via1 to Via4 (0.17 Ω), 28 TopVia1 (0.08 Ω), bar to pad (0.02 Ω) |
| RT VB end to the decoupling plate | 0.28 Ω: the pad above and 5 µm of 13 µm TopMetal1 |
| RT LOA end to the farthest LOA base (column 29) | 1.55 Ω: pad 0.27 Ω, plate and 196 TopVia2 0.01 Ω, 239 µm of bus 0.19 Ω, 14 TopVia2 0.08 Ω, 52 µm of column strap 0.19 Ω, one unit's share of the spine cuts and its base plate about 0.8 Ω |
| RFP pin to the farthest RFP base (column 31) | 1.25 Ω: 225 µm of bus 0.18 Ω, TopVia2 0.08 Ω, column strap 0.19 Ω, unit 0.8 Ω |

Magic's resistance extraction of commit d05b6f1 (the network between the MOS source terminals and the resistor terminal, equal currents in every finger) gives 0.54 Ω for DA and DB and 1.06 Ω for SBP and SBN. It gives 6.1 Ω for each unit leg, 16.1 Ω for SBR and 7.2 Ω for NS2, because it counts the contact of the kit's rppd cell, whose single contact bar is as narrow as the resistor, so that this part scales with the resistor (0.3% of 2080 Ω and of 5 kΩ). Magic gives no resistance to the wires that reach an npn13G2. The project's own check gives 0.74 to 1.11 Ω from RT or the RF pin to the farthest base at commit 7c6f40a (doc/wires.md), within the estimates above.

Every track that carries tail, bleeder or load current is held to the maximum current densities of "SG13G2 Process Specification", section 2.15 (1 mA/µm on Metal1 wider than 0.36 µm and 0.36 mA below, 2 mA/µm on Metal2 to Metal5, 15 mA/µm on TopMetal1, 0.3 mA for each contact, 0.4 mA for each Via1 to Via4, 1.4 mA for each TopVia1; 11 years at 105 °C) and to the rppd limit of section 2.8 (1.2 mA/µm). A tail carries up to 1.6 mA: each of its 17 source and 16 drain fingers (0.16 µm Metal1) carries about 0.1 mA on three cuts, the drain bus joins a 4 µm Metal2 strap (8 mA) to a 6 µm Metal3 emitter bus (12 mA) through 96 Via2, and xrda is 32 µm wide (0.05 mA/µm). A bleeder carries about 1.1 mA on 12 fingers, and with its load up to 1.6 mA leaves on a 4 µm Metal2 strap to a 6 µm Metal3 collector bus; the load's 0.5 mA crosses on a 1 µm Metal3 jumper through eight Via2. The supply buses are 10 µm wide on Metal2 to Metal5 (3.5 mA in all).

The conversion bench at commit 7c6f40a, with resistance and capacitance from `signoff run signoff/bhmix.toml` and with capacitance only from `make compare-c`, which extracts the same layout without the cell's `parasitics` entry:

| Corner | gain, C (dB) | gain, R and C (dB) | change (dB) | IDD, C (mA) | IDD, R and C (mA) | change | LOA peak, C (mV) | LOA peak, R and C (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | 11.68 | 11.46 | −0.22 | 3.189 | 3.173 | −0.5% | 110.2 | 113.5 |
| slow | 10.68 | 10.43 | −0.25 | 2.632 | 2.617 | −0.6% | 114.6 | 117.8 |
| fast | 12.22 | 11.98 | −0.24 | 3.798 | 3.779 | −0.5% | 106.0 | 109.3 |
| slow_lowres | 10.80 | 10.47 | −0.33 | 3.246 | 3.223 | −0.7% | 105.9 | 109.1 |
| fast_highres | 12.03 | 11.85 | −0.18 | 3.078 | 3.064 | −0.5% | 114.8 | 118.0 |

With resistance the gain drops by 0.18 to 0.33 dB and the supply current by 0.5 to 0.7%, against −3.4 dB and half the current in the first layout. LOA swings 3% more, because the VB decoupling now sits behind the RT pads and the kit's MIM plates rather than on the bus. The capacitance-only gain is about 0.4 dB below the first layout's (12.05 dB at typ, 11.03 dB at slow) and the flatness about 1 dB worse, because the stacked base spines couple to the emitter and collector spines and to each other's buses (EA to RFP 72 fF, EA to LOA 57 fF, LOA to OUTP 52 fF, LOA to LOB 67 fF in the capacitance-only extraction of commit d05b6f1). Moving the collector and emitter spines off the upper layers recovered 0.35 dB of that loss. The capacitance-only figures were made by the commands of `make compare-c` with `-j 5` in place of `-j 2`, which took 91 s for five corners on eight cores.
