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
| conversion | operating point | averages of VB, LOA, LOB, EA, EB, OUTP, OUTN, the bleeder source-drain voltage and the lowest tail drain-source voltage |
| twotone | `iip3_dbm` | input intercept of the slope-1 fit of the mean fundamental (30 and 40 MHz) and the slope-3 fit of the larger IM3 (20 or 50 MHz) |
| twotone | `iip3_direct_dbm` | P_in + (P_fund − P_IM3) / 2 at the lowest level |
| twotone | `iip2_dbm` | the same with IM2 at 10 MHz and a slope-2 fit, printed only where the fit holds |
| twotone | `slope_fund`, `slope_im3`, `slope_im2` | free-fit slopes, so that a bad point shows |
| startup | `startup_fast_idd_pct`, `startup_fast_vb_mv` | supply current and VB averaged from 3.8 to 4.0 µs after VDD starts a 20 ns ramp from 0 V, against the dc solution |
| startup | `startup_slow_idd_pct`, `startup_slow_vb_mv` | the same, averaged from 5.8 to 6.0 µs after VDD starts a 2 µs ramp |

The start-up runs have no LO, so their steps are limited to 5 ns and 20 ns only. At 1 ns and 4 ns the four figures at typ were the same to the last printed digit (9.16e-5 % and 0.001 mV), and the bench took four times as long.

A free-fit slope more than 0.25 from its order stops the fit. For IM3 that fails the bench. For IM2 the figure is left out with the reason in the post log, because a block without mismatch puts IM2 near the simulator's floor, and no row reads `twotone.iip2_dbm` (the IIP2 row comes from the trim bench with mismatch).

## Second routes

`make crosscheck` (`irismixsizer crosscheck`) compares bench figures with a second route, on the extracted netlists of the last `signoff run` at all five corners, and writes `doc/crosscheck.md`. It runs outside CI.

| Figure | Second route | Tolerance |
|---|---|---|
| `gain_db` | static LO: LOA and LOB frozen at VB + V_LO cos θ_k at 16 phases over half a period (held through 1 H, each loop returning to VB), an .ac run at 10 MHz at each phase, and half the cos 2θ coefficient of the gain envelope, with V_LO the bench's `lo_peak_mv` | 1.0 dB, because the static runs see the pairs at 10 MHz and miss their roll-off at 2.41 GHz |
| `gain_db` | `signal_gain_db` of the noise bench at the same corner, from its own transient, to which it refers the NF | 0.2 dB |
| `iip3_dbm` | `iip3_direct_dbm` of the same run | 0.5 dB |

`make crosscheck` refuses a run whose committed inputs (report.json) differ from the files of the tree, so the commit that `doc/crosscheck.md` names is that of the run's views. In the run that it now holds, the static-LO route misses its tolerance at slow and slow_lowres, the two corners with the slowest npn13G2, while the noise bench's transient agrees at every corner. A larger loss at 2.41 GHz at the slow corners would give that pattern, but no run has tested that reason. The tolerance stays at 1.0 dB, and the two misses are open.
