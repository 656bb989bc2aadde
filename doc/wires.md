# Wire resistance of the HBT nets

Magic extracts no resistance in the wires that reach an npn13G2, so the R and C netlist of a sign-off run leaves out the wiring of the eight nets that carry the pairs' signals. The project's own check `irismixsizer.wires` stands in for it. It reads the GDS alone, computes the resistance of the drawn metal and vias from the start of each net to every HBT pin on it, and prints the worst as `wire_<net>_ohm` with the number of pins found as `wire_<net>_targets`. The bench `wires` in signoff/bhmix.toml runs it on build/gds/bhmix.gds. The rows `wire_*`, which hold each net under its budget, are entered with the layout that meets them, because a project row cannot stand open in `signoff/pending`.

```
.venv/bin/python -m irismixsizer.wires build/gds/bhmix.gds [--netlist NETLIST] [--nets LOA,RFP] [-v]
```

## Nets and budgets

| Net | From | To | Budget | Reason |
|---|---|---|---|---|
| LOA, LOB | the end of RT on the net (rppd) | farthest npn13G2 base | 2 ohm | the plan's wiring rule, against 3.4 ohm of base resistance for each pair transistor |
| RFP, RFN | the port label and its pin | farthest npn13G2 base | 2 ohm | as above |
| EA, EB | the tail NMOS drain strips | farthest npn13G2 emitter | 1 ohm | bounds the emitter resistance that differs between units (47 µV of offset per ohm at 47 µA a unit, against a 0.13 mV trim step), which adds noise as base resistance does |
| OUTP, OUTN | the end of RL on the net (rppd) | farthest npn13G2 collector | 5 ohm | in series with about 750 ohm of load, 5 ohm moves the gain by 0.06 dB and takes 8 mV of collector headroom at 1.6 mA |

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

## First layout

Measured at commit 83704b9 (layout/bhmix.py as at abc5bca) with `make netlist layout` and `.venv/bin/python -m irismixsizer.wires build/gds/bhmix.gds --netlist cells/bhmix.spice -v`.

| Net | Worst (ohm) | Nearest (ohm) | Targets | Budget (ohm) |
|---|---|---|---|---|
| LOA | 116.0 | 94.7 | 32 | 2 |
| LOB | 116.0 | 94.7 | 32 | 2 |
| RFP | 86.2 | 64.9 | 32 | 2 |
| RFN | 86.2 | 64.9 | 32 | 2 |
| EA | 73.9 | 51.6 | 64 | 1 |
| EB | 75.9 | 53.5 | 64 | 1 |
| OUTP | 129.4 | 89.8 | 64 | 5 |
| OUTN | 129.2 | 90.0 | 64 | 5 |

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
