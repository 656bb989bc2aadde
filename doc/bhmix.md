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
| reference | subthreshold beta multiplier with a cascoded output device and a start-up branch | reference current close to n VT ln 8 / R |
| mirrors | PMOS mirrors from the reference into the tail reference, the cascode bias, the VB target and the VB amplifier | every current in proportion to the reference |
| tail reference | one 10 µm NMOS finger with one unit of the tail degeneration, at 11 times the reference current | sets NTAIL; each tail is 32 such units in width |
| tail units | NMOS on NTAIL with one degeneration unit: the replica tail, the bleeder reference sink and the VB sink | one unit of tail current (IQ / 32) each |
| bleeder reference | PMOS diode with one unit of the bleeder's source resistor, fed by one tail unit | each bleeder is 22 such units, so it carries 22/32 of IQ at every corner |
| VB generator | one replica unit on a replica tail, an error amplifier, a PMOS pass device, a one-unit sink and 25 pF of MIM decoupling | VB = VBE + a target emitter voltage |

The reference current is set by an rppd resistor, and every load, degeneration and target resistor is rppd too, so IQ RL and the target emitter voltage do not move with the resistor corner. The reference device is cascoded because its drain otherwise follows VDD, and at a ΔVGS of about 70 mV even its small drain-induced barrier lowering moved the current by 7% over the supply range.

The start-up branch senses NTAIL. A small NMOS on NTAIL holds the start-up gate low whenever the tail reference carries current, and a weak long PMOS pulls it up otherwise, which turns on the device that pulls PB down. An earlier version sensed NB1 with a device as wide as the reference's. In a layout with 40 µm fingers its leakage held the start-up gate at 0.32 V at fast_highres, where the operating point settled at 0.73 mA instead of 3 mA.

Every MOS finger is 10 µm wide or less, and the sizes schema refuses wider ones. A probe of the kit's sg13_lv models at fixed bias showed that a single finger does not scale with its width above about 10 µm: a 55 µm PMOS finger carried 1.2 times the current of a 5 µm one, and a 40 µm NMOS finger 6 times that of a 10 µm one. An attempt with 40 µm fingers to cut simulation time put every corner into a wrong bias state.

The VB generator keeps the lowest emitter voltage of the pairs at the target. The replica unit runs at the full tail current of one unit (IQ / 32), which is the current of a conducting unit at the LO trough, and its emitter is compared with a target voltage made by the reference current in an rppd resistor. The amplifier is a PMOS pair with a diode load, whose current is mirrored into a PMOS diode that drives the pass device as a current mirror. Every node of the loop other than VB is at low impedance, so the VB decoupling sets the dominant pole. An earlier version with a two-stage amplifier driving the pass gate from a high-impedance node oscillated at about 1.7 MHz with ±45 mV on VB after a supply ramp. The sink sets the pass device's minimum current, so that its leakage at the fast corner cannot lift VB.

VB must also be a low impedance at the LO frequency, because the LO current of both pairs returns through RT into VB. With 5.4 pF of decoupling, VB moved with the LO and LOA reached twice the intended swing. The 25 pF now fitted is about 5 Ω at 1.2 GHz. It is drawn as four 65 µm MIM units, two of them at the VB end of each RT, so that the LO current of each pair returns to VSS next to its own RT.

## Operating point

From `signoff sim signoff/bhmix.toml conversion` and `twotone` on the extracted netlists of the committed design, on 2026-12-23, LO on at 0.65 V peak open-circuit from 50 Ω (about +0.2 dBm available), averages over the 100 ns nominal window. Each `signoff run` writes the figures it judged to `spec/table.md`.

| Corner | IDD (mA) | gain (dB) | IIP3 (dBm) | LOA peak (mV) | VB (V) | lowest emitter (V) | outputs (V) | bleeder VSD (V) | lowest tail VDS (V) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 3.194 | 12.05 | −3.52 | 110.6 | 1.036 | 0.256 | 0.706 | 0.260 | 0.167 |
| slow | 2.636 | 11.03 | −3.07 | 115.0 | 0.988 | 0.199 | 0.610 | 0.264 | 0.122 |
| fast | 3.804 | 12.61 | −3.89 | 106.5 | 1.066 | 0.293 | 0.816 | 0.247 | 0.195 |
| slow_lowres | 3.252 | 11.26 | −3.41 | 106.3 | 0.990 | 0.201 | 0.593 | 0.280 | 0.121 |
| fast_highres | 3.082 | 12.32 | −3.70 | 115.2 | 1.055 | 0.282 | 0.835 | 0.229 | 0.188 |

The supply current spreads by +19% and −17% about the typical value, mostly because the tail current follows 1/R of the rppd reference (±10%) and the weak-inversion slope of the reference devices. That spread is by design, since the gain depends on IQ RL, but it leaves the fast corner 5% below the 4 mA limit. The DSB noise figure is in `doc/noise.md`. The gain flatness over ±3 dB of LO (a stretch row of 1 dB) is 1.06 to 1.60 dB, so that stretch row is missed at every corner.

## Bench conventions

| Quantity | Definition |
|---|---|
| LO source | 50 Ω single-ended with a 50 Ω termination to VSS |
| RF source | 50 Ω through a balun of coupled inductors (10 nH, k = 0.999), so the pins see a few ohms at baseband |
| baseband load | 1 pF from each output to VSS and 20 kΩ across the outputs |
| window | 100 ns to 200 ns, which holds 120 LO periods and one 10 MHz period, at a 12.207 ps step |
| supply current | average of the VDD current over the window |
| start-up | VDD ramped from 0 V with every node discharged (`uic`), in 20 ns and in 2 µs, with the LO off; supply current and VB after the ramp are compared with the dc solution |

The start-up bench passes at every corner. It does not prove that the start-up branch is needed: a probe with the start-up device's gate tied to VSS also started at the typical corner, from the discharged state and from a state with PB held at VDD and NB1 at 0 V by `.ic`, so the zero-current state of this reference was not reached in the kit's models.
