# CI time budget

CI runs `.ci/run`, which installs the virtual environment and then runs `make check`. Every step prints its wall time, and `make check` repeats them at the end. The limit is 60 minutes on a two-core machine.

## Measured run

The run below is `.ci/run` on a clean clone of commit 4b313fe, with an empty HOME, pinned to two cores with `taskset -c 0,1` on the 8-core development machine, on 2026-12-23.

| Step | Wall time |
|---|---|
| install (venv and Python packages from PyPI) | 68 s |
| netlist (render the cell and the benches) | 0.4 s |
| layout (KLayout generator) | 4.3 s |
| tests (pytest, 501 passed and 3 listed misses) | 27.7 s |
| signoff: drc | 35 s |
| signoff: lvs | 17 s |
| signoff: pex | 16 s |
| signoff: spec (conversion, twotone, noise and startup at five corners) | 1539 s |
| signoff: faults (no_degeneration and half_load, each rerunning the conversion bench at five corners) | 936 s, and failed: the half_load copy found no operating point at the slow corner under KLU |
| signoff as a whole | 2476 s, SIGNOFF FAIL |
| total | 42 min 57 s |

## Cost of one bench run

Each figure is one ngspice run of a signoff run folder, started by hand on an otherwise idle machine, with one thread.

| Run | Netlist | Transient | Wall time |
|---|---|---|---|
| conversion, typ | extracted, 271 MOS fingers, default solver | 200 ns at 12.207 ps | 178 s |
| the same | the same, KLU | 200 ns at 12.207 ps | 131 s |
| the same | MOS fingers merged into 43 instances by hand, KLU | 200 ns at 12.207 ps | 44 s |
| two-tone, fast | extracted, 271 MOS fingers, KLU, reltol 1e-4 | 375 ns at 12.207 ps | 275 s |

Magic extracts every finger of a multi-finger MOS as its own PSP instance, and those instances set most of the cost, as the merged run shows. The merged netlist was a timing probe only and is not used. Fingers cannot simply be widened, because the kit's models do not scale with the width of a single finger above about 10 µm (`doc/bhmix.md`). The design therefore takes its bleeder reference and VB sink from single tail units instead of 30-finger mirrors of the weak-inversion reference, which brought the extracted block to 193 fingers.

## What keeps CI inside the budget

- KLU is the solver of every transient (`[spice] options`). The noise bench and the static runs of `make crosscheck` use the sparse solver, because `.noise` does not run with KLU and the frozen operating points did not converge with it.
- The conversion bench lasts 225 ns: 50 ns of settling, the 100 ns gain window and two 25 ns flatness windows at 40 MHz. The faults rerun this bench.
- The two-tone bench steps its three levels inside one 375 ns run, highest first.
- The trnoise check and the crosscheck run outside CI.
