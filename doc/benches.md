# Benches and measurement

Every bench is an ngspice deck rendered from a template in `irismixsizer/templates/` by `irismixsizer netlist`. signoff runs each deck on the extracted netlist at every corner, and the decks that write waveforms are measured by `python -m irismixsizer.measure`, given as the bench's `post` script. The window, the time step, the tone frequencies and the levels are constants of `irismixsizer.measure`, which the templates read, so the decks and the measurement cannot disagree.

## Sources and loads

| Item | Definition |
|---|---|
| LO | 1.2 GHz from 50 Ω, with a 50 Ω termination to VSS at the pin; nominal open-circuit amplitude `bench.lo_amplitude_v` of the sizes file (0.70 V peak, about +0.9 dBm available) |
| RF | 50 Ω through a balun of coupled inductors (10 nH, k = 0.999), so the pins see about 50 Ω at RF and a few ohms at baseband |
| baseband load | 1 pF from each output to VSS and 20 kΩ across the outputs |
| input level | differential peak voltage of one tone at RFP−RFN, as power into a fictitious 50 Ω (P = Vp² / 100 Ω) |

## Sampling

The benches limit ngspice's step to 24.4140625 ps and write the solver's own points. The measurement puts them on a grid of 100 ns / 8192 = 12.20703125 ps with a cubic spline, and refuses a file in which the solver stepped further. `linearize`, which interpolates linearly, read the 2.41 GHz tone at the pins 0.35% low at a 12.2 ps step, so the gains recorded up to commit 7954141 read about 0.03 dB high, while the spline gave the same gain within 0.001 dB at 12.2, 18.3 and 24.4 ps (`make probe-steps`, doc/probe_steps.md). Each figure is taken over a 100 ns window, which holds a whole number of periods of every tone used (10 to 50 MHz, 1.2 GHz, 2.41, 2.43 and 2.44 GHz), so a single DFT bin gives each tone without leakage. A window that is not coherent, not on the grid or not inside the file stops the measurement.

| Bench | Windows (start, length) | Levels | Run length |
|---|---|---|---|
| conversion | 50 ns for 100 ns, 162.5 ns for 25 ns, 200 ns for 25 ns | LO nominal, −3 dB, +3 dB | 225 ns |
| twotone | 50, 162.5 and 275 ns, each for 100 ns | −25, −30, −35 dBm available for each tone | 375 ns |

A level changes over 2.5 ns at the end of a window and has 10 ns to settle before the next one. The conversion gain is read at 10 MHz from a 2.41 GHz tone in the 100 ns nominal window. The flatness is read at 40 MHz from a second tone at 2.44 GHz, for which 25 ns is coherent, so the two short windows keep the run, and every fault that reruns it, short. The 2.41 GHz tone stops after the nominal window, because a 25 ns window is not coherent for it.

The two-tone levels run from the highest down. The IM3 of the lowest level lies near −85 dBm at the output. In a window from 50 ns at the fast corner, the drift of the bias after the LO starts at 0 s read that IM3 about 2 dB high and bent the IM3 slope to 2.75, while the same level held to 200 ns read it within 0.5 dB of its settled value from 150 ns on. Tightening reltol to 1e-4 did not move the products, so they are not a solver floor. The highest level, whose IM3 lies near −55 dBm, now takes the first window.

## Figures

| Bench | Figure | Definition |
|---|---|---|
| conversion | `gain_db` | 20 log of the 10 MHz output over the 2.41 GHz input, differential, in the nominal window |
| conversion | `flatness_db` | greatest minus least 40 MHz gain of the three LO windows (stretch row) |
| conversion | `lo_peak_mv` | 1.2 GHz amplitude at LOA in the nominal window |
| conversion | `idd_ma` | average supply current over the nominal window |
| conversion | `emitter_min_v` | lowest voltage of EA and EB over the nominal window |
| conversion | `tail_margin_v` | least VDS − VDSsat of the two tails over the nominal window, with VDSsat the PSP model's `vdss` (see Tail saturation margin) |
| conversion | `tail_a_margin_v`, `tail_b_margin_v` | the same for each tail, xmta on EA and DA and xmtb on EB and DB |
| conversion | `tail_margin_at_ns` | time of `tail_margin_v` from the start of the run |
| conversion | operating point | averages of VB, LOA, LOB, EA, EB, OUTP, OUTN, the bleeder source-drain voltage and the lowest tail drain-source voltage |
| twotone | `iip3_dbm` | input intercept of the slope-1 fit of the mean fundamental (30 and 40 MHz) and the slope-3 fit of the larger IM3 (20 or 50 MHz) |
| twotone | `iip3_direct_dbm` | P_in + (P_fund − P_IM3) / 2 at the lowest level |
| twotone | `iip2_dbm` | the same with IM2 at 10 MHz and a slope-2 fit, printed only where the fit holds |
| twotone | `slope_fund`, `slope_im3`, `slope_im2` | free-fit slopes, so that a bad point shows |
| startup | `startup_fast_idd_pct`, `startup_fast_vb_mv` | supply current and VB averaged from 3.8 to 4.0 µs after VDD starts a 20 ns ramp from 0 V, against the dc solution |
| startup | `startup_slow_idd_pct`, `startup_slow_vb_mv` | the same, averaged from 5.8 to 6.0 µs after VDD starts a 2 µs ramp |

The start-up runs have no LO, so their steps are limited to 5 ns and 20 ns only. At 1 ns and 4 ns the four figures at typ were the same to the last printed digit (9.16e-5 % and 0.001 mV), and the bench took four times as long.

A free-fit slope more than 0.25 from its order stops the fit. For IM3 that fails the bench. For IM2 the figure is left out with the reason in the post log, and no row reads `twotone.iip2_dbm` (the IIP2 row comes from the trim bench with mismatch). On the extracted netlist the block without mismatch already fails the IIP2 row (`signoff/pending`, `iip2_worst`).

## Tail saturation margin

The extracted netlist renumbers the devices, so the bench cannot read the operating point of xmta and xmtb. It holds instead a copy of one tail finger for each tail, an sg13_lv_nmos of the tail's finger width and length with one finger, whose gate, drain and source follow NTAIL, EA and DA (EB and DB for tail B) through behavioural voltage sources, with the bulk at VSS. The copies draw their current from those sources, not from the block. The deck saves the model's operating-point output `vdss` of each copy at every step of the transient, as `@n.xcopy_a.nsg13_lv_nmos[vdss]` and `@n.xcopy_b.nsg13_lv_nmos[vdss]` (the PSP instance is `n` inside the kit's subcircuit), and writes it beside each tail's drain-source voltage to conversion.txt. The measurement puts both on the grid and takes the least difference in the nominal window. PSP's own `vsat` output is the same difference, VDS − vdss.

A simulator that does not evaluate a model's operating-point outputs during a transient leaves them at zero after the first point. The measurement therefore stops on a `vdss` that is zero or negative, or that holds one value over the whole window, instead of judging the tails on their VDS alone. ngspice-45 on this machine evaluates them at every step, as the check below shows.

The figure reads the voltages at the points of EA, DA, EB, DB and NTAIL that the extraction's labels name, not at the terminals of each finger, so the drop in the wiring between a label and a finger is not in it.

The copies load no node of the block, and each run starts from the same operating point to the last printed digit, but their charges enter the solver's choice of step. On the extracted netlist, `signoff sim signoff/bhmix.toml conversion --corner typ,slow,fast,slow_lowres,fast_highres -j 2` at commit 77f508e, against the conversion deck and measurement of commit 5d48bfd on the same extracted netlist, moved `gain_db` by +0.010 to +0.025 dB, `idd_ma` by −0.02% to −0.09% and `emitter_min_v` by −0.2 to −0.6 mV. The typ decks of both runs, rerun by `ngspice -b` with `reltol=1e-4` added to their `.option` line, agreed within 0.0003 dB of gain, 0.001% of supply current and 0.01 mV of lowest emitter voltage, and the tail margin of commit 77f508e moved by 0.015 mV from its run at the default tolerance. At the default tolerance the figures of commit 77f508e lie nearer to those than the figures of commit 5d48bfd. The default tolerance reads the gain at typ 0.055 dB low with the copies and 0.076 dB low without them.

### Hand check

The run of commit 77f508e above put the least margin at typ on tail A, 11.3 mV at 134.75 ns. Its typ deck was rerun by `ngspice -b` with the copy's gate, drain and source voltages and its `ids`, `gm`, `gds`, `vth` and `vsat` outputs added to the deck's `save` and `wrdata` lines. At the solver's point at 134.745 ns it gave VGS = 0.4000 V, VDS = 0.1550 V and VSB = 0.0874 V, ID = 42.34 µA, gm = 0.6735 mS, VTH = 0.3243 V, `vdss` = 0.1437 V and `vsat` = +11.4 mV. 2 ID/gm is 0.126 V at that point, and 0.135 V with the drain raised to 0.40 V (ID = 55.54 µA, gm = 0.8246 mS). The deck below holds one finger at that bias. Its operating point gave `vdss` = 0.14367 V, the value that the transient wrote at that step, so the transient's `vdss` is the model's own at that step and not the value of its first operating point (0.1460 V at 0 s). Its ID–VDS sweep, read against a straight line fitted by least squares to the current from 0.3 to 0.5 V, reaches 83% of that line at half of `vdss`, 95% at 0.128 V, 97% at 0.156 V and 99.7% at twice `vdss`.

```
one tail finger at the least margin of tail a, typ, extracted netlist of commit 77f508e
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
vg g 0 0.48742
vd d 0 0.24245
vs s 0 0.087416
xfinger d g s 0 sg13_lv_nmos w=10u l=0.25u ng=1
.control
save all @n.xfinger.nsg13_lv_nmos[ids] @n.xfinger.nsg13_lv_nmos[gm] @n.xfinger.nsg13_lv_nmos[vdss]
op
print @n.xfinger.nsg13_lv_nmos[ids] @n.xfinger.nsg13_lv_nmos[gm] @n.xfinger.nsg13_lv_nmos[vdss]
alter vd dc=0.487416
op
print @n.xfinger.nsg13_lv_nmos[ids] @n.xfinger.nsg13_lv_nmos[gm] @n.xfinger.nsg13_lv_nmos[vdss]
dc vd 0.087416 0.887416 0.001
set wr_singlescale
set wr_vecnames
let vds = v(d) - v(s)
let id = -i(vd)
wrdata knee.txt vds id
.endc
.end
```

Both 2 ID/gm and the knee of the sweep lie within 13% of `vdss` and on the same side of zero, which is close enough to catch a factor of 2 or a swapped sign. The finger is in moderate inversion (VGS − VTH = 76 mV), where the knee is soft and no single definition of it is exact. Only this point was checked by hand. No point of a corner with a negative margin and no schematic run were checked this way.

## Second routes

`make crosscheck` (`irismixsizer crosscheck`) compares bench figures with a second route, on the extracted netlists of the last `signoff run` at all five corners, and writes `doc/crosscheck.md`. It runs outside CI.

| Figure | Second route | Tolerance |
|---|---|---|
| `gain_db` | static LO: LOA and LOB frozen at VB + V_LO cos θ_k at 16 phases over half a period (held through 1 H, each loop returning to VB), an .ac run at 10 MHz at each phase, and half the cos 2θ coefficient of the gain envelope, with V_LO the bench's `lo_peak_mv` | 1.0 dB, because the static runs see the pairs at 10 MHz and miss their roll-off at 2.41 GHz |
| `gain_db` | `signal_gain_db` of the noise bench at the same corner, from its own transient, to which it refers the NF | 0.2 dB |
| `iip3_dbm` | `iip3_direct_dbm` of the same run | 0.5 dB |

`make crosscheck` refuses a run whose committed inputs (report.json) differ from the files of the tree, so the commit that `doc/crosscheck.md` names is that of the run's views. In the run that it now holds, the static-LO route misses its tolerance at slow and slow_lowres, the two corners with the slowest npn13G2, while the noise bench's transient agrees at every corner. A larger loss at 2.41 GHz at the slow corners would give that pattern, but no run has tested that reason. The tolerance stays at 1.0 dB, and the two misses are open.
