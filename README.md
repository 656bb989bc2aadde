# irismixsizer

irismixsizer sizes a balanced bipolar harmonic mixer from the closed-form analysis of "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers" (IEICE Transactions on Electronics, 2005) and proves the sizes on one block, `bhmix`, in IHP SG13G2. The block, its benches and its layout are generated from one sizes file, `design/bhmix.sizes.toml`.

| Document | Contents |
|---|---|
| [doc/bhmix.md](doc/bhmix.md) | the block, its ports, its circuit, its operating point over the corners and its behaviour from −40 °C to +85 °C, with the first attempt at a bias for that range in [doc/attempts/temperature_bias.md](doc/attempts/temperature_bias.md) |
| [doc/benches.md](doc/benches.md) | the benches, the measurement and the second routes |
| [doc/noise.md](doc/noise.md) | the noise engine and the DSB noise figure, with the attempts in [doc/attempts/nf_dsb.md](doc/attempts/nf_dsb.md) |
| [doc/theory.md](doc/theory.md) | the paper's analysis by two routes, and the figures in `doc/figures/` |
| [doc/crosscheck.md](doc/crosscheck.md) | bench figures against their second routes (generated) |
| [doc/noise_check.md](doc/noise_check.md), [doc/noise_check_slow.md](doc/noise_check_slow.md) | the noise engine against a transient with trnoise sources and the real LO, at the typical and slow corners (generated) |
| [doc/probe_steps.md](doc/probe_steps.md) | the conversion gain, output offset and IIP3 against the solver's largest step, by cubic spline and by linearize, on the reduced netlist (generated) |
| [doc/probe_drift.md](doc/probe_drift.md) | the bias drift after the LO starts on the reduced netlist, with mismatch and with changed decks (generated) |
| [doc/design_review.rst](doc/design_review.rst) | the findings of the reviews of the plan, of the first landed layout and of the temperature bias, the crossings probe, and what covers each |
| [doc/ci_budget.md](doc/ci_budget.md) | measured time of every CI step |

## Set-up and use

The first two commands start from a fresh clone and do all the set-up (a virtual environment in `.venv` with the Python packages). Every target that starts KLayout, ngspice or signoff first checks that `PDK_ROOT` holds the IHP SG13G2 kit and names what to set when it does not.

| Command | What it does | Needs first |
|---|---|---|
| `make run` | renders the netlist and the benches from `design/bhmix.sizes.toml` into `build/`, draws the layout (`build/gds/bhmix.gds`) and runs the conversion bench at the typical corner on the rendered schematic, printing its figures and every row it judges; it exits non-zero when a row is missed | nothing |
| `make check` | the test command: renders every netlist and layout from source, runs the tests, runs `signoff run signoff/bhmix.toml` whole, prints `signoff/pending` and the time of every step, and fails when signoff fails | nothing |
| `make netlist` | renders the cell netlist and the benches into `build/` | nothing |
| `make layout` | draws `build/gds/bhmix.gds` from the rendered netlist and removes the reduced netlist of the previous layout | nothing |
| `make reduced` | extracts the drawn layout with Magic (resistance and capacitance) and drops the parasitic resistors that the rest of their net bypasses, into `build/reduced/bhmix.spice`, the netlist that signoff simulates | `make layout` |
| `make op` | the conversion bench of `make run` alone, in `build/op` | nothing |
| `make test` | the tests | nothing |
| `make signoff` | `make reduced`, then `signoff run signoff/bhmix.toml` on the committed views and the drawn layout, in `build/signoff/bhmix` | `make layout` |
| `make views` | copies the rendered netlist and benches over the committed ones in `cells/` and `benches/`, after a change of sizes or templates | nothing |
| `make figures` | rewrites the paper's figures and tables in `doc/figures` | nothing |
| `make crosscheck` | compares the gain and IIP3 of a signoff run with their second routes at all five corners and writes `doc/crosscheck.md` (doc/benches.md, Second routes) | `make signoff` |
| `make noise-check` | compares the noise engine with a transient of the extracted block in which trnoise sources stand for the dominant devices and the RF source, at the corner `NOISE_CHECK_CORNER` (typ) of the run `NOISE_CHECK_RUN` (`build/signoff/bhmix`) with `NOISE_CHECK_WORKERS` (2) runs at a time (doc/noise.md, Check with trnoise and the real LO) | `make signoff` |
| `make compare-decks` | runs the conversion, two-tone and noise benches at typ and slow on the tree and on the decks of commit `REF` (7954141) with Magic's unreduced netlist, and writes `doc/compare_decks.md`, which fails any figure that moved more than its tolerance (doc/ci_budget.md, Reduced netlist and step) | nothing |
| `make probe-drift` | draws and extracts a fresh layout and runs the drift probe decks (LO on from t = 0, no RF) with `signoff sim` on the reduced netlist at typ and slow, at typ with the kit's mismatch for the first four samples, and with VB held, 25 pF more on VB or the LO 6 dB lower at typ, each run in its own folder under `build/probe_drift`, and writes `doc/probe_drift.md` | nothing |
| `make compare-c` | the conversion bench on a capacitance-only extraction of the drawn layout, for comparison with the sign-off's resistance and capacitance figures | `make layout` |
| `make probe-steps` | runs the conversion bench at typ on the reduced netlist with the solver's largest step at 12.2, 18.3, 24.4, 36.6 and 48.8 ps, each with a cubic spline and with linearize onto the 12.2 ps grid, and the two-tone bench at 24.4 and 36.6 ps, `PROBE_JOBS` (3) at a time, and writes `doc/probe_steps.md` with the figures and the wall time of each run | `make layout` |
| `make pending` | prints the open rows of `signoff/pending` | nothing |
| `make clean` | removes `build/` | nothing |

After a change of layout, sign off with `make signoff`, which extracts and reduces the new GDS before `signoff run`. A direct `signoff run signoff/bhmix.toml` needs `make reduced` first: `make layout` removes the reduced netlist, so signoff's pex check fails on the missing file, and the wires bench stops when the reduced netlist names another GDS than the one judged.

`.ci/run` installs what it needs and then runs `make check`. `make crosscheck`, `make noise-check`, `make compare-c`, `make compare-decks`, `make probe-steps`, `make probe-drift` and `make figures` run outside CI. `make run` and `make op` simulate what the sizes give, while `make signoff` and `make check` simulate the committed views, which signoff's rebuilt check holds equal to a fresh render. `irismixsizer theory` prints the paper's worked examples and writes its figures to `build/figures`.

## Tools that the project needs

The machine must provide ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off command. It judges DRC, LVS, extraction and every specification row over corners on the netlist that Magic extracts with resistance and capacitance (doc/bhmix.md, Extraction). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that file holds a row.

The limits are `signoff/bhmix.limits.toml`, a copy of the locked specification, which is never edited here.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/bhmix.sizes.toml` | the sizes, with the name of what made them |
| `irismixsizer/` | the Python package: sizes schema, netlist rendering, theory, measurement, noise engine, command line |
| `irismixsizer/templates/` | jinja2 templates of the cell, of every bench and of the drift probe decks (rendered into `build/probes`, outside the rebuilt check) |
| `cells/bhmix.spice`, `benches/*.sp` | generated netlist and benches, committed, and held equal to a fresh render by signoff's rebuilt check |
| `layout/bhmix.py` | the KLayout layout generator |
| `signoff/` | signoff configuration, locked limits and the open rows |
| `tests/` | tests of the tool, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
