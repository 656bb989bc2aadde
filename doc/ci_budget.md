# CI time budget

CI runs `.ci/run`, which installs the virtual environment and then runs `make check`. Every step prints its wall time, and `make check` repeats them at the end. The limit is 60 minutes on a two-core machine.

## Measured runs

The project's CI on record ran commit 4a94eca, when KLU was still the solver: netlist 0.4 s, layout 5.7 s, tests 26.1 s and signoff 920.4 s (spec 603 s, faults 316 s), 1032 s in all. Its faults check failed, because the half_load copy found no operating point under KLU at the slow corner, so conversion_gain errored there instead of failing. KLU was dropped in commit e8bb9b8, and every transient now uses ngspice's default sparse solver.

The run below is `.ci/run` on a clean clone of commit 61ef1dc, with `parasitics = "rc"` for bhmix, an empty HOME and `env -i`, pinned to two cores with `taskset -c 0,1` on the 8-core development machine, on 2026-12-23. Three runs of the conversion and noise benches were using the other six cores at the same time, each pinned to two of them.

| Step | Wall time |
|---|---|
| install (venv and Python packages from PyPI) | 31 s |
| netlist (render the cell and the benches) | 0.1 s |
| layout (KLayout generator) | 3.6 s |
| tests (pytest, 620 passed and 3 listed misses) | 16.1 s |
| signoff: drc | 20 s |
| signoff: lvs | 6 s |
| signoff: pex (Magic, resistance and capacitance) | 17 s |
| signoff: spec (conversion, twotone, noise and startup at five corners, wires once) | 1956 s |
| signoff: faults (no_degeneration and half_load, each running the conversion bench at typ) | 228 s, both caught |
| signoff as a whole | 2184.5 s, SIGNOFF OPEN (lef, nf_dsb and the trim rows open) |
| total | 37 min 15 s |

After the redesign for noise margin (the ΔVBE reference), a clean-clone `.ci/run` of commit a8498be with the same pinning took 44 min 35 s: install 30 s, tests 18.7 s, drc 20 s, lvs 13 s, pex 29 s, spec 2376 s, faults 244 s (both caught), SIGNOFF OPEN on the same pending rows. A `signoff run` on six other cores and a second clean-clone CI run of commit f2ac25f on six cores (17 min 57 s, green) ran beside it the whole time, so this figure is an upper one for an idle two-core machine.

A clean-clone `.ci/run` of commit 0de6511 with the same pinning (`taskset -c 2,3`), and no other simulation on the machine, was green but took 68 min 56 s, over the 60 minute limit: install 71 s, tests 161 s (1718 passed, 3 listed misses, of which about 2 min are the two `make run` copies of tests/test_make.py), drc 28 s, lvs 9 s, pex 38 s, spec 3567 s and faults 326 s (both caught), SIGNOFF OPEN on the same pending rows. The benches' decks are the same as at a8498be, but on this day one conversion run at typ took 294 s against 156 s in the run of a8498be, and the spec step 3567 s against 2376 s, so ngspice ran at one half to two thirds of its earlier speed. The cause was not found, and the limit is not met on such a machine. The spec step is the place to cut, since it holds 86% of the time.

The resistance raises the cost of every transient. One conversion run at typ took 172 s on the R and C netlist in a whole `signoff run` on eight cores and 80 s on the capacitance-only netlist of the same layout in `make compare-c`'s simulation with five jobs (commit 7c6f40a, from the times of each run folder's deck and result files), and 156 s in the two-core CI run above. The one-corner rows that the faults must fail (`supply_current_typ` and `conversion_gain_typ`) keep the faults at 228 s, against 836 s when each fault copy ran the conversion bench at five corners.

The run before resistance extraction, on a clean clone of commit 84fa49e with the same pinning and nothing else running, took 39 min 28 s (spec 1446 s, faults 836 s at five corners, drc 189 s).

A clean-clone run of commit 8e0a1ca (36 min 3 s) ended SIGNOFF FAIL, because the half_load copy's layout build failed: the kit's PCell library writes a preprocessed module to the temp folder under a fixed name and deletes it afterwards, and the two fault copies drew their layouts at the same time. The race is known upstream (IHP-Open-PDK issue "KLayout PCell library registers zero PCells when two processes load an IHP technology concurrently", fixed there by the pull request "fix(pycell): give each process its own preprocessing directory"), but the kit on this machine predates the fix. Since then every KLayout run of `make layout` has a temp folder of its own.

An earlier clean-clone run of commit e8bb9b8 on the same two cores, while five ngspice runs of the trnoise check used the other six, took 57 min 46 s (spec 1986 s, faults 1410 s, drc 143 s), so a loaded machine can take CI close to its limit. The sparse solver costs about 35% more than KLU (178 s against 131 s for one conversion run below).

## Cost of one bench run

Each figure is one ngspice run, with one thread on an otherwise idle machine, of the decks in a signoff run folder made from the work tree before commit 4b313fe, whose bias still had 271 MOS fingers.

| Run | Netlist | Transient | Wall time |
|---|---|---|---|
| conversion, typ | extracted, 271 MOS fingers, default solver | 200 ns at 12.207 ps | 178 s |
| the same | the same, KLU | 200 ns at 12.207 ps | 131 s |
| the same | MOS fingers merged into 43 instances in an edited copy of the netlist, KLU | 200 ns at 12.207 ps | 44 s |
| two-tone, fast | extracted, 271 MOS fingers, KLU, reltol 1e-4 | 375 ns at 12.207 ps | 275 s |

Magic extracts every finger of a multi-finger MOS as its own PSP instance, and those instances set most of the cost, as the merged run shows. The merged netlist was a timing probe only and is not used. Fingers cannot simply be widened, because the kit's models do not scale with the width of a single finger above about 10 µm (`doc/bhmix.md`). The design therefore takes its bleeder reference and VB sink from single tail units instead of 30-finger mirrors of the weak-inversion reference, which brought the extracted block to 193 fingers.

## What keeps CI inside the budget

- Every run uses ngspice's default sparse solver. KLU was faster, but under it the half_load fault copy found no operating point at the slow corner, `.noise` does not run with it, and the frozen operating points of the noise engine and the crosscheck did not converge with it.
- The conversion bench lasts 225 ns: 50 ns of settling, the 100 ns gain window and two 25 ns flatness windows at 40 MHz. The faults rerun this bench.
- The two-tone bench steps its three levels inside one 375 ns run, highest first.
- The trnoise check and the crosscheck run outside CI.
