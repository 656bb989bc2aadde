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
| pairs | 4 × 32 npn13G2 units (Nx = 1), repeated instances | switching pairs, 16 dummy units in the array |
| loads | rppd RL, one for each output | conversion gain |
| bleeders | sg13_lv_pmos with an rppd source resistor, one for each output | supply most of the collector current, so that RL carries only the difference |
| tails | sg13_lv_nmos with an rppd source resistor, one for each pair | tail current IQ |
| LO coupling | two cap_cmim units from LO to each of LOA and LOB, and rppd RT from LOA and LOB to VB | keep the LO source off the base bias |
| RF bias | 2 kΩ rppd from RFP and RFN to VB | common mode of the RF bases |
| reference | subthreshold beta multiplier with a cascoded output device and a start-up branch | reference current close to n VT ln 8 / R |
| mirrors | PMOS mirrors from the reference into the tail, bleeder and VB branches | every current in proportion to the reference |
| VB generator | one replica unit on a replica tail, an error amplifier, a PMOS pass device, a 50 µA sink and 25 pF of MIM decoupling | VB = VBE + a target emitter voltage |

The reference current is set by an rppd resistor, and every load, degeneration and target resistor is rppd too, so IQ RL and the target emitter voltage do not move with the resistor corner. The reference device is cascoded because its drain otherwise follows VDD, and at a ΔVGS of about 70 mV even its small drain-induced barrier lowering moved the current by 7% over the supply range.

The VB generator keeps the lowest emitter voltage of the pairs at the target. The replica unit runs at the full tail current of one unit (IQ / 32), which is the current of a conducting unit at the LO trough, and its emitter is compared with a target voltage made by the reference current in an rppd resistor. The amplifier is a PMOS pair with a diode load, whose current is mirrored into a PMOS diode that drives the pass device as a current mirror. Every node of the loop other than VB is at low impedance, so the VB decoupling sets the dominant pole. An earlier version with a two-stage amplifier driving the pass gate from a high-impedance node oscillated at about 1.7 MHz with ±45 mV on VB after a supply ramp. The sink sets the pass device's minimum current, so that its leakage at the fast corner cannot lift VB.

VB must also be a low impedance at the LO frequency, because the LO current of both pairs returns through RT into VB. With 5.4 pF of decoupling, VB moved with the LO and LOA reached twice the intended swing. The 25 pF now fitted is about 5 Ω at 1.2 GHz.

## Operating point

From `signoff sim signoff/bhmix.toml conversion --schematic` on the schematic netlist, LO on at 0.65 V peak open-circuit from 50 Ω (about +0.2 dBm available), averages over the 100 ns window. These are schematic figures. The figures after extraction are in `spec/table.md`, written by each `signoff run`.

| Corner | IDD (mA) | VB (V) | lowest emitter (V) | outputs (V) | bleeder VSD (V) | lowest tail VDS (V) |
|---|---|---|---|---|---|---|
| typ | 3.148 | 1.010 | 0.231 | 0.707 | 0.270 | 0.174 |
| slow | 2.587 | 0.973 | 0.182 | 0.574 | 0.320 | 0.134 |
| fast | 3.771 | 1.036 | 0.265 | 0.851 | 0.210 | 0.201 |
| slow_lowres | 3.200 | 0.979 | 0.192 | 0.548 | 0.347 | 0.140 |
| fast_highres | 3.055 | 1.024 | 0.251 | 0.879 | 0.182 | 0.191 |

The supply current spreads by +20% and −18% about the typical value, mostly because the tail current follows 1/R of the rppd reference (±10%) and the weak-inversion slope of the reference devices. That spread is by design, since the gain depends on IQ RL, but it leaves the fast corner 6% below the 4 mA limit.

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
