PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIZES := design/bhmix.sizes.toml
KIT := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT_PATH := $(KIT)/libs.tech/klayout
TIMED := scripts/timed

.PHONY: run check setup kit netlist layout reduced test signoff pending views op figures crosscheck noise-check compare-c compare-decks probe-steps probe-drift clean

run: setup kit
	$(MAKE) --no-print-directory netlist
	$(MAKE) --no-print-directory layout
	$(MAKE) --no-print-directory op

check: setup
	@mkdir -p build && rm -f build/steps.txt
	$(TIMED) netlist $(MAKE) --no-print-directory netlist
	$(TIMED) layout $(MAKE) --no-print-directory layout
	$(TIMED) reduced $(MAKE) --no-print-directory reduced
	$(TIMED) tests $(MAKE) --no-print-directory test
	$(TIMED) signoff $(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; cat build/steps.txt; exit $$status

setup: $(VENV)/.installed

# the kit's PCells and models, checked before any tool is started
kit:
	@if [ -z "$(PDK_ROOT)" ]; then \
		echo "PDK_ROOT is not set: set it to the folder that holds ihp-sg13g2, the IHP SG13G2 kit" >&2; exit 1; fi
	@for path in "$(KLAYOUT_PATH)/python/sg13g2_pycell_lib" "$(KIT)/libs.tech/ngspice/models/cornerHBT.lib"; do \
		[ -e "$$path" ] || { echo "PDK_ROOT=$(PDK_ROOT) holds no IHP SG13G2 kit: $$path is missing; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }; done

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

netlist: setup
	$(PY) -m irismixsizer.cli netlist $(SIZES) --out build

# The kit's PCell library writes and then deletes a preprocessed module under the temp folder, by a
# fixed name, so two layouts drawn at once (the fault copies of a signoff run) can delete each
# other's file (fixed upstream after the kit on this machine, see doc/ci_budget.md). Each KLayout run
# therefore gets a temp folder of its own. The reduced netlist of the previous layout is removed first,
# so that signoff cannot simulate it beside the new GDS.
layout: kit build/cells/bhmix.spice
	rm -f build/reduced/bhmix.spice
	@mkdir -p build/gds build/tmp
	@tmp=$$(mktemp -d "$(CURDIR)/build/tmp/klayout.XXXXXX") && \
	echo "TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/bhmix.py -rd netlist=build/cells/bhmix.spice -rd out=build/gds/bhmix.gds" && \
	TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/bhmix.py -rd netlist=build/cells/bhmix.spice \
		-rd out=build/gds/bhmix.gds; status=$$?; rm -rf "$$tmp"; exit $$status

build/cells/bhmix.spice: $(SIZES) $(wildcard irismixsizer/templates/*.j2) irismixsizer/netlist.py irismixsizer/sizes.py | setup
	$(PY) -m irismixsizer.cli netlist $(SIZES) --out build

# Magic's resistance and capacitance extraction of the drawn layout, with the parasitic resistors that the
# rest of their net bypasses dropped; signoff simulates this netlist (extracted in signoff/bhmix.toml)
reduced: build/reduced/bhmix.spice

# signoff extract gives the configured netlist where one is set, so Magic's own comes from a copy without it
build/reduced/bhmix.spice: build/gds/bhmix.gds signoff/bhmix.toml irismixsizer/reduce.py | setup kit
	@mkdir -p build && sed '/^extracted = /d' signoff/bhmix.toml > build/bhmix_magic.toml
	signoff extract build/bhmix_magic.toml
	$(PY) -m irismixsizer.cli reduce build/extracted/bhmix.spice --gds build/gds/bhmix.gds --out $@

test: setup kit
	$(PY) -m pytest -q tests

signoff: kit reduced
	signoff run signoff/bhmix.toml

pending:
	@echo "open rows in signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || true

# copies the just-built generated views over the committed ones, after a change of sizes or templates
views: netlist
	cp build/cells/bhmix.spice cells/bhmix.spice
	cp build/benches/*.sp benches/

# the conversion bench at the typical corner on the netlist and benches just rendered into build from the sizes
op: kit build/cells/bhmix.spice
	signoff sim signoff/bhmix.toml conversion --corner typ --schematic -D views=build --out build/op

# the paper's figures and tables, rewritten in doc/figures
figures: setup
	$(PY) -m irismixsizer.cli theory --figures doc/figures

# second routes for gain and IIP3, on the extracted netlists of the last signoff run, outside CI
crosscheck: setup kit
	$(PY) -m irismixsizer.cli crosscheck

clean:
	rm -rf build

# the conversion bench on a capacitance-only extraction of the same layout, for comparison with the
# sign-off's R and C figures; needs `make layout` first, outside CI
compare-c: kit
	@grep -q '^parasitics = "rc"' signoff/bhmix.toml || { echo "compare-c: signoff/bhmix.toml has no parasitics = \"rc\" line" >&2; exit 1; }
	@mkdir -p build && sed '/^parasitics = "rc"/d; /^extracted = /d' signoff/bhmix.toml > build/bhmix_c.toml
	signoff run build/bhmix_c.toml --only drc,lvs,pex
	signoff sim build/bhmix_c.toml conversion -j 2

# the trnoise check of the noise engine with the real LO, on the extracted netlist of one corner of a signoff run,
# outside CI; writes NOISE_CHECK_DOC and fails when the transient and the engine differ by more than the tolerance
NOISE_CHECK_WORKERS ?= 2
NOISE_CHECK_RUN ?= build/signoff/bhmix
NOISE_CHECK_CORNER ?= typ
NOISE_CHECK_DOC ?= doc/noise_check.md
noise-check: setup kit
	$(PY) -m irismixsizer.noise_check --run $(NOISE_CHECK_RUN) --corner $(NOISE_CHECK_CORNER) --seeds 4 \
		--source-seeds 3 --length-ns 1000 --workers $(NOISE_CHECK_WORKERS) --out build/noise_check_$(NOISE_CHECK_CORNER) \
		--doc $(NOISE_CHECK_DOC)

# the bench figures of the tree against the decks of commit REF on Magic's unreduced netlist, at typ and slow,
# outside CI; writes doc/compare_decks.md and fails when a figure moves more than its tolerance. signoff sim
# exits 1 on a missed row (nf_dsb at slow), so the comparison, which fails on any figure missing, judges the runs.
REF ?= 7954141
COMPARE_JOBS ?= 2
COMPARE_SIM := conversion twotone noise --corner typ,slow -j $(COMPARE_JOBS)
compare-decks: setup kit
	rm -rf build/compare && git worktree prune
	@mkdir -p build/compare
	git worktree add --detach build/compare/ref $(REF)
	ln -s $(CURDIR)/$(VENV) build/compare/ref/$(VENV)
	$(MAKE) -C build/compare/ref --no-print-directory -o $(VENV)/.installed netlist layout
	-cd build/compare/ref && signoff sim signoff/bhmix.toml $(COMPARE_SIM) --out build/compare/ref_run
	$(MAKE) --no-print-directory netlist layout reduced
	-signoff sim signoff/bhmix.toml $(COMPARE_SIM) --out build/compare/new_run
	$(PY) -m irismixsizer.cli compare build/compare/ref/build/compare/ref_run build/compare/new_run \
		--out doc/compare_decks.md

# the conversion bench at typ with the solver's largest step from 12.2 to 48.8 ps, by cubic spline and by linearize,
# and the two-tone bench at 24.4 and 36.6 ps, on the reduced netlist, outside CI; writes doc/probe_steps.md.
# signoff sim exits 1 when the post refuses a cubic spline step above 24.4 ps (and on any missed row), so the
# report, which checks the deck, netlist, waveform and post of every run folder, judges the runs.
PROBE := build/probe_steps
PROBE_JOBS ?= 3
PROBE_VARIANTS := $(foreach method,spline linearize,$(foreach step,12p2 18p3 24p4 36p6 48p8,conversion_$(method)_$(step))) \
	twotone_spline_24p4 twotone_spline_36p6
probe-steps: setup kit reduced
	rm -rf $(PROBE) && mkdir -p $(PROBE)
	@printf 'jobs %s\ncores %s\nmachine %s\nbefore %s\n' $(PROBE_JOBS) $$(nproc) $$(nproc --all) \
		"$$(cut -d' ' -f1-3 /proc/loadavg)" > $(PROBE)/load.txt
	$(MAKE) --no-print-directory -j $(PROBE_JOBS) $(PROBE_VARIANTS:%=$(PROBE)/%/signoff.log)
	@printf 'after %s\n' "$$(cut -d' ' -f1-3 /proc/loadavg)" >> $(PROBE)/load.txt
	$(PY) -m irismixsizer.probe_steps report $(PROBE) --out doc/probe_steps.md

$(PROBE)/%/signoff.log:
	$(PY) -m irismixsizer.probe_steps deck $* --views $(PROBE)/$*/views
	signoff sim signoff/bhmix.toml $(firstword $(subst _, ,$*)) --corner typ -D views=$(PROBE)/$*/views \
		--out $(PROBE)/$*/run > $@.part 2>&1; echo "exit $$?" >> $@.part; mv $@.part $@

# the bias drift after the LO starts, on the reduced extraction of a fresh layout, outside CI: the drift deck at typ
# and slow, at typ with the kit's mismatch for the first four samples, and its three changed decks at typ, each run
# in a folder of its own under build/probe_drift; writes doc/probe_drift.md
DRIFT := build/probe_drift
DRIFT_PROBES := drift drift_vb_held drift_vb_25p drift_lo_6db
DRIFT_JOBS ?= 3
probe-drift: setup kit
	$(MAKE) --no-print-directory netlist layout reduced
	rm -rf $(DRIFT) && mkdir -p $(DRIFT)
	{ cat signoff/bhmix.toml; for probe in $(DRIFT_PROBES); do \
		printf '\n[[bench]]\nname = "%s"\ndeck = "build/probes/%s.sp"\n' $$probe $$probe; done; } > $(DRIFT)/bhmix_drift.toml
	signoff sim $(DRIFT)/bhmix_drift.toml drift --corner typ,slow -j $(DRIFT_JOBS) --out $(DRIFT)/plain
	signoff sim $(DRIFT)/bhmix_drift.toml drift --samples 4 -j $(DRIFT_JOBS) --out $(DRIFT)/mismatch
	signoff sim $(DRIFT)/bhmix_drift.toml $(filter-out drift,$(DRIFT_PROBES)) --corner typ -j $(DRIFT_JOBS) \
		--out $(DRIFT)/variants
	$(PY) -m irismixsizer.drift $(DRIFT) --out doc/probe_drift.md
