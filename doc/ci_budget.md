# CI time budget

CI runs `.ci/run`, which installs the virtual environment and then runs `make check`. Every step prints its wall time, and `make check` repeats them at the end. The limit is 60 minutes on a two-core machine, and a machine can run ngspice at half speed, so a quiet two-core run must end within 30 minutes. Today's CI must end within 20 minutes on such a machine, which leaves the rest for the trim benches of the issues that follow.

## Measured run

A clean clone of commit 86ba125, run as `taskset -c 0,1 env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=<empty folder> PDK_ROOT=/opt/pdk CI=true bash .ci/run` on two cores of the 8-core machine with nothing else running, was green in 18 min 49 s with SIGNOFF OPEN on the rows of `signoff/pending`. The clone had no shared folder beside it, so signoff's lock check was not applicable there.

| Step | Wall time |
|---|---|
| install (venv and Python packages from PyPI) | 34 s |
| netlist | 0.6 s |
| layout | 4.2 s |
| reduced (Magic's extraction and the reduction) | 12.2 s |
| tests (pytest) | 72.5 s |
| signoff: drc | 105 s |
| signoff: lvs | 6 s |
| signoff: pex | 4 s |
| signoff: spec (conversion, two-tone, noise and start-up at five corners, wires once) | 900 s |
| signoff: faults (no_degeneration and half_load, both caught) | 105 s |
| signoff as a whole | 1004.9 s |
| total | 18 min 49 s |

A second clean clone, of commit dccb682 (the same decks and Makefile, with only the stamped-document writer of `irismixsizer compare` and `crosscheck` changed), run the same way, was green in 20 min 28 s: install 26 s, tests 66.2 s, drc 88 s, spec 1007 s and faults 113 s. The two quiet runs of the same decks therefore differ by about 11% in the spec step, and the second one is 28 s over the 20 minutes that this budget aims at, while both stay well inside the 30 minutes of a quiet two-core run.

A clean clone of commit 03f45f0, which carries the repairs of the reduction and the two probes of this section's tables (`make probe-steps`, `make probe-drift`), run the same way with the shared folder beside it, was green in 23 min 29 s with SIGNOFF OPEN: install 35 s, reduced 15.0 s, tests 117.9 s, drc 119 s, spec 1094 s and faults 141 s. Its reduction drops the same 625 of 1681 resistors. On the same day a clean clone of commit 0379dd2, the code before those repairs, took about 22 min 30 s with spec at 1108 s while the probes ran on the machine's other cores, so the spec step, which the repairs do not change, ran about 10% slower that day than in the two runs above. The tests grew by about 40 s with the new tests of the reduction, of `make layout` and of the two probes.

A clean clone of commit 64eaef4, whose conversion bench also holds the two one-finger tail copies of the tail saturation margin, run the same way with the shared folder beside it, was green in 24 min 36 s with SIGNOFF OPEN: install 44 s, reduced 22.4 s, tests 102.3 s, drc 17 s, spec 1149 s and faults 153 s, signoff 1302 s in all. The copies add two MOS devices to a deck of the extracted block, so the spec step is within the spread of the runs above.

The spec step holds 80% of the time. The same decks on commit 7954141 took 2536 s for spec and 234 s for the faults, in a run of 48 min 20 s on the same kind of pinning.

## Cost of each bench run

Each time below is the wall time of one run in the CI run above, from its folder's netlist to its last file, while signoff ran two benches at a time on the two cores (the noise bench spreads its phases over two ngspice processes of its own), so it is about 1.2 times what the same run takes alone on one core.

| Bench | Simulated | typ | slow | fast | slow_lowres | fast_highres |
|---|---|---|---|---|---|---|
| conversion | 225 ns | 94 s | 95 s | 89 s | 90 s | 83 s |
| twotone | 375 ns | 132 s | 133 s | 124 s | 127 s | 133 s |
| noise | 150 ns and 16 frozen phases | 93 s | 117 s | 125 s | 127 s | 133 s |
| startup | 4 µs and 6 µs without LO | 7 s | 8 s | 9 s | 8 s | 9 s |
| wires | no simulation | 17 s | | | | |

| Fault | Build (patch, netlist, layout, views, reduced) | Whole fault |
|---|---|---|
| half_load | 19 s | 100 s, caught by conversion_gain_typ at 8.25 dB |
| no_degeneration | 18 s | 104 s, caught by supply_current_typ at 4.51 mA |

One simulated nanosecond of the extracted block with the LO on costs 0.42 s at typ in this run (the conversion bench, 94 s for 225 ns), and 0.35 s on one core with a lighter load (the same deck alone, 79 to 80 s).

## Reduced netlist and step

Four changes cut the cost of a simulated nanosecond, and two more cut work that did not need doing. Each was first timed on the conversion deck of commit 7954141 at typ, as `signoff sim signoff/bhmix.toml conversion --corner typ` writes it, edited and run with `ngspice -b` on one core while other runs used the machine's other cores, so the times below compare with each other and not with the CI run.

| Change | Probe | Before | After |
|---|---|---|---|
| parasitic resistors that the rest of their net bypasses within 0.1% dropped (`make reduced`) | first 60 ns of the conversion deck | 50.7 s, of which 28.9 s LU factorisation | 38.1 s, 17.8 s factorisation |
| largest step 24.4 ps, solver points put on the grid by a cubic spline | whole conversion deck on the reduced netlist | 121.6 s at 12.2 ps | 67.3 s |
| frozen noise phases with `noopiter` | one phase deck of the noise bench at typ | 6.5 s, 1548 Newton iterations | 2.7 s, 639 iterations |
| start-up bench steps of 5 ns and 20 ns | start-up deck at typ on the reduced netlist | 34.3 s at 1 ns and 4 ns | 7.9 s, the four figures unchanged to the last digit |
| wire rows at typ only | wires command | five runs of 20 to 32 s | one run |

The extracted netlist holds 2217 equations, most of them the internal and thermal nodes of the 132 npn13G2 and the 145 MOS fingers. Magic meshes the large nets, VSS above all, with resistors of 10 kΩ to 1e15 Ω beside paths of a few ohms, and at the 12.2 ps step the LU factorisation of that matrix took 57% of the run. `irismixsizer reduce` drops a resistor when the rest of its net joins its two ends through at most 0.1% of its own resistance, largest first, and it stops with an error when the resistance between any two device terminals of a net moves by more than 0.5%. On the layout of commit ab23c34, `make netlist layout reduced` drops 625 of the 1681 resistors, and the largest move over the 7458 pairs of device terminals is 0.143%, from 19.562 to 19.590 Ω between two substrate taps of VSS. Up to commit 0379dd2 the guard measured each terminal against the first node of its net only and reported 0.11% for the same drops (design review, case 24). The exact solves of commit ab23c34 take about 6 s of one core on this extraction, where the pseudo-inverse took a fraction of a second. Every device and every capacitor stays as Magic extracted it, so the Monte Carlo draws the same instances as on Magic's netlist (design review, case 22). signoff simulates the result through `extracted = "build/reduced/bhmix.spice"`, and its pex check reports the 1056 resistors and 3660 fF that remain.

ngspice's `linearize` interpolates linearly between the solver's points, which read the 2.41 GHz tone at the pins low by about (2π f h)²/12. `make probe-steps` runs the conversion bench at typ with the solver's largest step from 12.2 to 48.8 ps, read by the cubic spline and by linearize, and the two-tone bench at 24.4 and 36.6 ps, on the 0.1% reduction that is signed off. doc/probe_steps.md holds its table, made at commit 69c7bd2 (doc/benches.md, Sampling). The spline gives 12.0561, 12.0570 and 12.0565 dB at 12.2, 18.3 and 24.4 ps, within 0.001 dB, while linearize at 12.2 ps reads 0.030 dB high, as the decks up to commit 7954141 did. From 24.4 to 36.6 ps the spline's gain moves by +0.016 dB and IIP3 by −0.24 dB, beyond the 0.2 dB tolerance of IIP3. The benches therefore step at 24.4 ps and write the solver's own points, and the measurement refuses a file whose solver stepped further.

The table that stood here up to commit 0379dd2 was run on a 1% reduction, which was not taken, and named no command. Its spline gains lay 0.0015 to 0.0023 dB below those of doc/probe_steps.md, but its output offset was about 0.02 mV lower and its IIP3 move at 36.6 ps was −0.27 dB.

The changes were held to the present decks by `make compare-decks`, which runs the conversion, two-tone and noise benches at typ and slow on the tree and on commit 7954141 with Magic's unreduced netlist. Its last run was `make compare-decks COMPARE_JOBS=3` at commit 3941575, and doc/compare_decks.md holds its table: 0 of 14 figures moved more than their tolerance. The moves, new less reference:

| Figure | Tolerance | typ | slow |
|---|---|---|---|
| gain_db | 0.05 dB | −0.029 | −0.024 |
| nf_dsb_db | 0.05 dB | +0.027 | +0.022 |
| iip3_dbm | 0.2 dB | +0.027 | −0.136 |
| idd_ma | 0.5% | −0.019% | −0.049% |
| outp_minus_outn_mv | 0.01 mV | −0.0025 | −0.0047 |
| emitter_min_v | 2 mV | −0.16 mV | −0.27 mV |
| tail_vds_min | 2 mV | −0.11 mV | −0.16 mV |

The gain falls and the NF rises by about 0.03 dB mainly because the spline reads the RF tone at the pins where linearize read it low, so these are corrections of the measurement rather than moves of the block.

The output offset of the same decks repeats only to about 0.004 mV between two extractions of the same layout, whose nodes Magic numbers differently (0.0461 and 0.0493 mV at typ, 0.1202 and 0.1238 mV at slow on commit 7954141), so its tolerance of 0.01 mV is little more than twice its noise.

## Levers that were not taken

| Lever | What it gave | Why not |
|---|---|---|
| settling of 20 ns in place of 50 ns (conversion, two-tone, noise referral) | 8 to 20% of each of those runs | the output offset at slow moved by −0.0114 mV, beyond 0.01 mV |
| largest step 36.6 ps with the spline | 15 to 24% of the conversion and two-tone runs (doc/probe_steps.md) | IIP3 at typ moved by −0.24 dB, beyond 0.2 dB (doc/probe_steps.md) |
| MOS fingers merged into one instance for each device, each finger tied to the merged terminal through N ρ for ρ of 1 mΩ to 0.5 Ω | 1.2 to 1.5 times faster on the reduced netlist | gain +0.05 to +0.07 dB (−0.02 dB at 0.5 Ω with −0.46% of current), lowest tail VDS −3 mV, and the kit's mismatch per instance (design review, case 22) |
| coupling capacitance of each pair of nets lumped onto one pair of nodes | 1.3 times faster | output offset from 0.044 to 0.175 mV |
| reduction at 1% in place of 0.1% | a further 12% | output offset −0.02 mV |
| KLU | 1.35 times faster on Magic's netlist, but on a netlist pruned at 10 kΩ it took 2.4 times the Newton iterations and 1.7 times as long | the half_load copy found no operating point under it before, and `.noise` does not run with it |

## Bias drift after the LO starts

Every bench that starts the LO waits 50 ns before it measures, and the trim search must wait for the same drift. `make probe-drift` measures it on the 0.1% reduction that is signed off, with the LO on from t = 0 and no RF, the solver stepping at up to 24.4 ps for 500 ns, and each net averaged over whole LO periods, at typ and slow, at typ with the kit's mismatch for seeds 1 to 4, and at typ with three changed decks. doc/probe_drift.md holds its tables, made at commit aa4ac5f.

The drift has a fast part of a few nanoseconds, the output node and the tails taking up the LO's rectified current, and a slow part with a time constant of 80.8 ns at typ and 79.4 ns at slow, in which VB falls by 5.2 mV from 5 ns to 400 ns at typ (4.0 mV at slow) and EA, the supply current and the output common mode follow it. The slow part comes from the base-bias loop. The LO current through RT puts 43.7 mV peak of LO ripple on VB, and the replica npn13G2, whose base sits on VB, rectifies it, so the loop pulls VB down. Its closed-loop output resistance of about 1.9 kΩ (a dc sweep of a sink on VB) against the 45.6 pF on VB (four 6.35 pF decoupling MIMs and four 5.06 pF LO coupling MIMs, which reach ground through RT and the LO termination) gives 87 ns. The changed decks of `make probe-drift` support this. With VB held at its LO-off value by a source, VB and EA move by no more than 0.13 mV from 5 ns on. With 25 pF more on VB the ripple halves to 22.8 mV and the drift falls to 1.8 mV with 143 ns, and with the LO 6 dB lower the ripple is 21.9 mV and the drift 1.2 mV, about the square of the ripple.

Two more scratch copies of the deck, run on Magic's netlist of commit 7954141 and not committed, so that they name no command, gave the following. With the replica's base fed through 100 Ω and 50 pF, ER rose 0.6 mV in place of 5.4 mV and VB drifted about 0.7 mV after 20 ns. With the self-heating of every npn13G2 off the drift was the same, so self-heating is not its cause. They need edits of the extracted netlist or of the models, and `make probe-drift` does not run them. The same scratch runs showed a second, smaller slow part in PB, NTAIL and NBL (70 to 105 ns) that stays with VB held and accounts for about 0.9 mV of the output common mode and 7 µA of the supply current. Its cause was not found.

Without mismatch OUTP − OUTN is within 0.01 mV of its value at 400 ns after 4.4 ns at typ and 6.2 ns at slow. With the kit's mismatch (seeds 1 to 4 at typ) it settles in 10.3, 69.6, 10.7 and 172.9 ns, because the drift of VB moves the pairs' offsets, and seed 4's offset at 50 ns is 0.036 mV from its value at 400 ns. The settling of the gain needs an RF tone, which the drift deck does not have, so it was not rerun. On Magic's netlist of commit 7954141, scratch runs with the tone found 114 ns at typ and 110 ns at slow to within 0.01 dB, so that the benches' 50 ns of settling read the gain about 0.02 dB high. A shorter settling needs the drift itself to be made smaller, for example by filtering the replica's base, which is a change of the block for the bias issue, not of the bench.

## Forecast with the trim benches

The trim DAC and its controller are not built yet, so one sample of the trim bench was costed with a probe deck of the same length and content: the reduced netlist at typ with the kit's mismatch sections (seed 1) and the LO on from t = 0 without RF, a stand-in DAC of seven sg13_lv_nmos current cells with ng equal to their weight and fourteen switch devices between LOA and LOB (about 5.5 µA per LSB), and an XSPICE controller of d_dff, d_and, d_or and d_inverter with one adc_bridge comparator behind a 1 ns RC filter on OUTP − OUTN. The present VB generator can source only about 20 µA more before VB falls, so the probe returned the DAC's total into VB through a bench source, in place of a generator that the DAC issue must add.

| Part of one sample | Length |
|---|---|
| settling, the worst OUTP − OUTN settling of four mismatch samples in the scratch runs (172.9 ns in doc/probe_drift.md) | 172.5 ns |
| six decisions, each 12.5 ns (five time constants of the output node, 1.48 ns, and the filter, 1 ns) and 2.5 ns averaged | 90 ns |
| residual, 12.5 ns settling and a 12.5 ns window | 25 ns |
| gain tone at 2.44 GHz, 7.5 ns settling and a 25 ns window | 32.5 ns |
| IIP2, two tones 20 MHz apart (2.4 GHz + 40 and + 60 MHz, since + 30 and + 50 MHz are not whole periods in 50 ns), 7.5 ns settling and a 50 ns window | 57.5 ns |
| whole sample | 377.5 ns |

The probe deck was a scratch deck, run with `ngspice -b` on a reduced netlist of the commits between 6d75c9e, which brought in the reduction, and 34c6120, which recorded this forecast. The deck was not committed, its commit and reduction ratio were not recorded, and so the times below name no command that can run them again. They stand as the estimate of that day until the trim issues replace them with the committed trim benches' own times. The probe took 140.7 to 154.9 s on one core (three runs, with other runs using 2 to 5.5 of the machine's eight cores), 0.37 to 0.41 s per ns. Without the stand-in DAC and controller it took 134.2 to 139.4 s, so they add 5 to 12%. On Magic's unreduced netlist the same probe took 207 to 212 s. A probe that starts the search after 10 ns (215 ns in all) took 85.5 to 88.8 s.

The forecast scales these costs to the CI run above, where a simulated nanosecond at typ cost 0.42 s with two runs sharing two cores, and adds 10% for the DAC and controller:

| Part | Count | Each | Two cores |
|---|---|---|---|
| today's CI | | | 18.8 min |
| trim bench, 40 samples at typ | 40 × 377.5 ns | 174 s | 58 min |
| trim_applied, 14 points (u = k + 0.3 and k + 0.7 just past codes 16, 24, 32, 40 and 48, and near both end codes) at five corners, without mismatch, 10 ns settling | 70 × 125 ns | 58 s | 34 min |
| dac bench, 64 codes at five corners, dc only | 320 operating points | not measured | a few minutes |
| faults trim_sense and double_emitter, each the trim_applied points at one corner | 2 × 14 × 125 ns | 58 s | 14 min |
| whole CI | | | about 130 min |

The forecast misses its 30 minutes by a factor of about four, and the trim work cannot land on this cost. Most of the gap is in the number of simulated nanoseconds, not in their cost:

- The search must wait for the drift of VB, 80 ns of time constant, because with mismatch it moves OUTP − OUTN by up to 0.054 mV. A bias that does not drift (the probe with the replica's base filtered left 0.7 mV of drift on VB after 20 ns) would let every sample start after about 10 ns and take the 40 samples to about 33 min.
- trim_applied as planned costs more than the 40 samples. Running its points one after another in one transient for each corner saves only the settling.
- The cost of a nanosecond has fallen 2.1 to 3.1 times at typ (the conversion deck took 193 to 295 s in the two-core CI of commit 7954141 and 94 s in the run above, and alone on one core 212 s against 79 to 80 s), which is short of the six times that the issue asked for. The lever left with the largest gain, merging MOS fingers, moved the gain by up to 0.07 dB and the tail VDS by 3 mV, beyond the tolerances (Levers that were not taken).

The trim issues must therefore settle the drift in the block and plan trim_applied and the faults within what is left, and this forecast stays a listed miss until they do.

## Earlier runs

The clean-clone runs before this budget took 37 min 15 s (commit 61ef1dc), 44 min 35 s (a8498be, beside other runs), 68 min 56 s (0de6511, on a day when ngspice ran at half to two thirds of its speed) and 48 min 20 s (7954141, pinned to two cores of an otherwise idle machine: spec 2536 s, faults 234 s, tests 89 s, install 34 s). The kit's PCell library writes a preprocessed module under a fixed name in the temp folder, so two layouts drawn at once (the fault copies) can delete each other's file (IHP-Open-PDK issue "KLayout PCell library registers zero PCells when two processes load an IHP technology concurrently", fixed upstream after the kit on this machine). Every KLayout run of `make layout` therefore has a temp folder of its own. Every run uses ngspice's sparse solver, since the half_load copy found no operating point under KLU at the slow corner.
