# Wire resistance of the HBT nets

Magic extracts no resistance in the wires that reach an npn13G2, so the R and C netlist of a sign-off run leaves out the wiring of the eight nets that carry the pairs' signals. The project's own check `irismixsizer.wires` stands in for it. It reads the GDS alone, computes the resistance of the drawn metal and vias from the start of each net to every HBT pin on it, and prints the worst as `wire_<net>_ohm` with the number of pins found as `wire_<net>_targets`. The bench `wires` in signoff/bhmix.toml runs it on build/gds/bhmix.gds. The rows `wire_*` of signoff/bhmix.toml hold each net under its budget.

```
.venv/bin/python -m irismixsizer.wires build/gds/bhmix.gds [--netlist NETLIST] [--nets LOA,RFP] [-v]
```

## Nets and budgets

| Net | From | To | Budget |
|---|---|---|---|
| LOA, LOB | the end of RT on the net (rppd) | farthest npn13G2 base | 2 ohm |
| RFP, RFN | the port label and its pin | farthest npn13G2 base | 2 ohm |
| EA, EB | the tail NMOS drain strips | farthest npn13G2 emitter | 14 ohm |
| OUTP, OUTN | the end of RL on the net (rppd) | farthest npn13G2 collector | 20 ohm |

The base budget is the plan's wiring rule. Every budget is held to one test: with the budget placed at every unit, gain and DSB NF at the slow corner move by no more than about 0.1 dB. The check's figure is the path to the farthest pin, and it cannot tell the part that all units share from the part that each unit has alone, so each terminal was tried both ways where both matter. A shared base resistance adds its noise to every unit of a pair transistor at once, so the base nets were tried with one resistor on the net. A shared emitter resistance is in series with the tail and costs only headroom, so the emitter nets were tried with one resistor in every unit, where it degenerates the unit and adds noise as base resistance does. Collector resistance was tried both ways.

From `.venv/bin/python -m irismixsizer.wire_sensitivity --corner slow --jobs 3 ref b:1.11:common b:2:common e:12.44:unit e:14:unit c:20:unit c:20:common`, at commit 4b52c0a, on the slow corner's extracted netlist of `signoff run signoff/bhmix.toml` at commit 7c6f40a (R and C, where Magic gives the npn13G2 wires no resistance). The tool rewrites the netlist with the resistors and runs the noise bench, whose transient gives the conversion gain.

| Case | Resistor | NF DSB (dB) | change (dB) | gain (dB) | change (dB) |
|---|---|---|---|---|---|
| ref | none | 15.605 | | 10.435 | |
| b:1.11:common | 1.11 Ω on each base net, the drawn worst | 15.660 | +0.055 | 10.425 | −0.010 |
| b:2:common | 2 Ω on each base net, the budget | 15.704 | +0.099 | 10.417 | −0.018 |
| e:12.44:unit | 12.44 Ω in each emitter, the drawn worst of EA | 15.686 | +0.081 | 10.345 | −0.090 |
| e:14:unit | 14 Ω in each emitter, the budget | 15.696 | +0.091 | 10.333 | −0.102 |
| c:20:unit | 20 Ω in each collector, the budget | 15.606 | +0.002 | 10.433 | −0.002 |
| c:20:common | 20 Ω on each output net | 15.587 | −0.017 | 10.450 | +0.015 |

The seven cases took 8 min 20 s with three at a time on six cores. A run at 15 Ω in each emitter, made before the tool with a scratch copy of the same rewrite, stopped where ngspice found no operating point at one frozen phase, and the noise bench failed with that error. It was not repeated.

The first proposal was 1 ohm for the emitters and 5 ohm for the collectors. Neither can be met by any layout of this array, because the check's path ends in each unit's own via stack: on the interleaved layout the nearest emitter is 8.7 ohm and the nearest collector 7.6 ohm from the source. The runs above show that those figures do not set the circuit. The margin of the emitter budget over the drawn figure is small (12.87 ohm on EB against 14), and the budgets hold at the kit's typical sheet and via values only.

## Method

Devices are the kit's PCell cells, found by name (`npn13G2`, `rppd`, `nmos`, each with an optional `$n` suffix) at any depth of the hierarchy. An npn13G2 has its collector and base on Metal1 pin shapes (8/2) and its emitter on a Metal2 pin shape (10/2), each told apart by the C, B or E text (63/0) that the PCell places inside it. An rppd end is its Metal1 pin shape. The tail drain is every Metal1 strip of an nmos cell that lies on the net. Nets are named by the texts of the top cell on a metal layer (drawing, pin 2 or text 25 datatype). The connectivity of Metal1 to TopMetal2 through their vias is extracted with KLayout's LayoutToNetlist, and a label names the piece of metal under it.

The metal of one net is cut into a tensor grid for each piece of merged metal, with lines at every edge, via and pin, refined to cells of at most 0.5 µm. Neighbouring cells are joined by the two-point conductance of the sheet, and each via is split into two halves of its resistance to a node of its own, shared over the cells it covers. The cells of a terminal form one node, as a lumped device has it, and count no length. The source is grounded and a unit current is injected at each target in turn, with the other targets open, so each target's figure is its own path resistance. On the first layout the figures at 0.5 µm and at 0.1 µm differ by 0.1%.

With `--netlist`, the number of npn13G2 pins found on each net must equal the number in the netlist's subcircuit of the top cell's name (Magic's `NET__n` pieces count with `NET`). The bench passes `$SIGNOFF_NETLIST`, which is the extracted netlist in a sign-off run and the schematic with `--schematic`. This catches a unit that is cut off or wired to the wrong net.

The check fails with a one-line error and exit status 1 when the GDS is missing, empty or unreadable, when it has more than one top cell, when Metal1, Via1 or Metal2 is missing, when a via is not the one size the rules allow (the kit gives no resistance for another), when metal is not Manhattan, when a net has no label, no source or no target, when an npn13G2 pin carries no C, B or E text, when an npn13G2 pin is wired to nothing but pins of its own kind (an open), when the netlist disagrees, and when the network gives no path or a resistance that is not positive.

## Layer values

The check uses the target values. The tests compare them with the typical values of the kit's Magic extraction rules (libs.tech/magic, style ngspice, variants (),(lvs)).

| Layer | GDS | Sheet (ohm/sq) | Via (ohm each) | Via width (µm) |
|---|---|---|---|---|
| Metal1 | 8/0 | 0.110 | | |
| Metal2 to Metal5 | 10/0, 30/0, 50/0, 67/0 | 0.088 | | |
| TopMetal1 | 126/0 | 0.018 | | |
| TopMetal2 | 134/0 | 0.011 | | |
| Via1 to Via4 | 19/0, 29/0, 49/0, 66/0 | | 9.0 | 0.19 |
| TopVia1 | 125/0 | | 2.2 | 0.42 |
| TopVia2 | 133/0 | | 1.1 | 0.90 |

Sheet resistances are RSMET1 to RSMET5, RSTM1 and RSTM2 of the SG13G2 Process Specification (Rev. 1.2), section 2.13, Resistances, Line Width Deltas, Temperature Coefficients. Via resistances are RVIA1 to RVIA4, RTV1 and RTV2 of section 2.14, Contact & Via Resistances. Via widths are rules V1.a, Vn.a, TV1.a and TV2.a of the SG13G2 Layout Rules (Rev. 0.4), sections 5.19 to 5.21 and 5.24. The same sections give the maxima: 0.135 ohm/sq for Metal1, 0.103 for Metal2 to Metal5, and 20 ohm for a via of Via1 to Via4, so a layout that meets a budget with little margin at the target values may miss it on a slow wafer.

## Interleaved layout

Measured at commit 7c6f40a with `make netlist layout` and `.venv/bin/python -m irismixsizer.wires build/gds/bhmix.gds --netlist build/signoff/bhmix/netlists/bhmix.spice -v`, the extracted netlist of `signoff run signoff/bhmix.toml` at the same commit.

| Net | Worst (ohm) | Nearest (ohm) | Targets | Budget (ohm) |
|---|---|---|---|---|
| LOA | 1.04 | 0.78 | 32 | 2 |
| LOB | 1.11 | 0.86 | 32 | 2 |
| RFP | 0.74 | 0.50 | 32 | 2 |
| RFN | 0.81 | 0.57 | 32 | 2 |
| EA | 12.44 | 8.69 | 64 | 14 |
| EB | 12.87 | 9.12 | 64 | 14 |
| OUTP | 10.92 | 7.62 | 64 | 20 |
| OUTN | 11.75 | 8.44 | 64 | 20 |

Every net meets its budget. The base nets are fed from 14 µm TopMetal2 buses into TopMetal1 column straps (doc/bhmix.md, Layout).

## First layout

Measured at commit 83704b9 (layout/bhmix.py as at abc5bca) with `make netlist layout` and `.venv/bin/python -m irismixsizer.wires build/gds/bhmix.gds --netlist cells/bhmix.spice -v`.

| Net | Worst (ohm) | Nearest (ohm) | Targets | Budget (ohm) |
|---|---|---|---|---|
| LOA | 116.0 | 94.7 | 32 | 2 |
| LOB | 116.0 | 94.7 | 32 | 2 |
| RFP | 86.2 | 64.9 | 32 | 2 |
| RFN | 86.2 | 64.9 | 32 | 2 |
| EA | 73.9 | 51.6 | 64 | 14 |
| EB | 75.9 | 53.5 | 64 | 14 |
| OUTP | 129.4 | 89.8 | 64 | 20 |
| OUTN | 129.2 | 90.0 | 64 | 20 |

Every net misses its budget on this layout.

The path from RT to the farthest base of LOA, at (−20.75, 241.45) µm, summed by hand from the routes of layout/bhmix.py:

| Piece | Length (µm) | Width (µm) | Ohm |
|---|---|---|---|
| Via1 on the RT pin | | | 9.0 |
| Metal2 riser to the channel | 13.99 | 0.29 | 4.25 |
| Via2 | | | 9.0 |
| Metal3 track to the trunk | 135.9 | 0.6 | 19.93 |
| Via3 at the joint | | | 9.0 |
| Metal4 trunk to the top core channel | 93.75 | 0.6 | 13.75 |
| Via3 at the joint | | | 9.0 |
| Metal3 core track to the unit | 144.6 | 0.6 | 21.20 |
| Via2 | | | 9.0 |
| Metal2 riser to the unit | 8.42 | 0.29 | 2.56 |
| Via1 | | | 9.0 |
| Metal1 stub to the base pin | 0.55 | 0.29 | 0.21 |
| Total | | | 115.9 |

The check gives 116.0 ohm. The six single vias are 54 ohm of it, so the redrawn layout needs via arrays as much as wide metal. Design review case 13 estimated 20 to 30 ohm for these paths, which is well below what the drawn routes hold.

## Limits

The figures are at the target values and at no corner. A terminal is one node, so the Metal1 inside a pin (for example the 13 µm head of RT, fed from one end) adds nothing. Devices are recognised by the names that KLayout gives the kit's PCells, so a device cell of another name is not seen, and a layout without the C, B and E texts in its npn13G2 cells fails. The netlist comparison counts pins and does not check which unit is which.

tests/test_wire_sensitivity.py holds the rewrite on a small netlist in the form of Magic's (one resistor for each unit, one for each net before `.ends`, the replica and the dummies left alone), and a netlist without pair units, garbled cases, a missing run folder and a bench output without a figure, which must fail.
