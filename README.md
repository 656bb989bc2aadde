# irismixsizer

irismixsizer sizes a balanced bipolar harmonic mixer from the closed-form analysis of "Nonlinear Analysis of Bipolar Harmonic Mixer for Direct Conversion Receivers" (IEICE Transactions on Electronics, 2005) and proves the sizes on one block, `bhmix`, in IHP SG13G2. The block, its benches and its layout are generated from one sizes file, `design/bhmix.sizes.toml`.

| Document | Contents |
|---|---|
| [doc/bhmix.md](doc/bhmix.md) | the block, its ports, its circuit and its operating point over the corners |
| [doc/benches.md](doc/benches.md) | the benches, the measurement and the second routes |
| [doc/noise.md](doc/noise.md) | the noise engine and the DSB noise figure, with the attempts in [doc/attempts/nf_dsb.md](doc/attempts/nf_dsb.md) |
| [doc/theory.md](doc/theory.md) | the paper's analysis by two routes, and the figures in `doc/figures/` |
| [doc/crosscheck.md](doc/crosscheck.md) | bench figures against their second routes (generated) |
| [doc/noise_check.md](doc/noise_check.md), [doc/noise_check_slow.md](doc/noise_check_slow.md) | the noise engine against a transient with trnoise sources and the real LO, at the typical and slow corners (generated) |
| [doc/design_review.rst](doc/design_review.rst) | the findings of both reviews of the plan and what covers each |
| [doc/ci_budget.md](doc/ci_budget.md) | measured time of every CI step |

## Set-up and use

Both commands start from a fresh clone and do all the set-up (a virtual environment in `.venv` with the Python packages).

| Command | What it does |
|---|---|
| `make run` | renders the netlist and the benches, draws the layout (`build/gds/bhmix.gds`) and prints the operating point of the block at the typical corner |
| `make check` | the test command: renders every netlist and layout from source, runs the tests, runs `signoff run signoff/bhmix.toml` whole, prints `signoff/pending` and the time of every step, and fails when signoff fails |

`.ci/run` installs what it needs and then runs `make check`.

Other targets: `make netlist` (render into `build/`), `make layout`, `make test`, `make signoff`, `make views`, which copies the freshly rendered netlist and benches over the committed ones in `cells/` and `benches/` after a change of sizes or templates, `make compare-c`, which runs the conversion bench on a capacitance-only extraction of the drawn layout for comparison with the sign-off's resistance and capacitance figures (outside CI), `make crosscheck`, which compares the gain and IIP3 of the last signoff run with their second routes at all five corners, and `make noise-check`, which compares the noise engine with a transient of the extracted block in which trnoise sources stand for the dominant devices and the RF source (outside CI; the typical corner of `build/signoff/bhmix` unless `NOISE_CHECK_CORNER` and `NOISE_CHECK_RUN` say otherwise, with `NOISE_CHECK_WORKERS` runs at a time; its run time is in doc/noise.md). `irismixsizer theory` prints the paper's worked examples and writes the figures of `doc/figures/`.

## Tools that the project needs

The machine must provide ngspice, KLayout, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off command. It judges DRC, LVS, extraction and every specification row over corners on the netlist that Magic extracts with resistance and capacitance (doc/bhmix.md, Extraction). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that file holds a row.

The limits are `signoff/bhmix.limits.toml`, a copy of the locked specification, which is never edited here.

## Layout of the repository

| Path | Contents |
|---|---|
| `design/bhmix.sizes.toml` | the sizes, with the name of what made them |
| `irismixsizer/` | the Python package: sizes schema, netlist rendering, theory, measurement, noise engine, command line |
| `irismixsizer/templates/` | jinja2 templates of the cell and of every bench |
| `cells/bhmix.spice`, `benches/*.sp` | generated netlist and benches, committed, and held equal to a fresh render by signoff's rebuilt check |
| `layout/bhmix.py` | the KLayout layout generator |
| `signoff/` | signoff configuration, locked limits and the open rows |
| `tests/` | tests of the tool, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
