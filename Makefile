# ==============================================================================
# Makefile  IBAS build, benches and sign-off
# ==============================================================================
CONFIG  := signoff/ibas.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3

# Benches and their post scripts call python3, so the environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: pulse test unit signoff levels results crossings curves bench spectrum dr-sweep clean layout layout-png extraction
DEPS := build/python.stamp

# ------------------------------------------------------------------------------
# Python packages of the measurement code
# ------------------------------------------------------------------------------
# Debian's python3 refuses packages installed beside its own, so they go into
# a virtual environment under build/
$(DEPS): requirements.txt
	mkdir -p build
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: one pulse through the channel at typical
# ------------------------------------------------------------------------------
pulse: $(DEPS) extraction
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) scripts/datasheet_curves.py pulse --run build/signoff/ibas.sim.pulse/spec/pulse/tt --out build/pulse.png

# ------------------------------------------------------------------------------
# Tests: measurement code, then the whole sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) extraction
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee build/signoff.$$name.log; \
	  tail -n 1 build/signoff.$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Design aids
# ------------------------------------------------------------------------------
levels: $(DEPS) extraction
	@# signoff sim also judges the vddi offset rows at corners that their rows
	@# leave out, and exits 1, so the table checks the figures itself
	for corner in $(CORNERS); do rm -f build/levels.$$corner.log; \
	  signoff sim $(CONFIG) levels --corner $$corner > build/levels.$$corner.out; \
	  cp build/signoff/ibas.sim.levels/spec/levels/$$corner/run.log build/levels.$$corner.log || exit 1; done
	$(PYTHON) scripts/levels_table.py $(foreach c,$(CORNERS),build/levels.$(c).log) > doc/levels.rst

results: $(DEPS)
	$(PYTHON) scripts/results_table.py

crossings: $(DEPS) extraction
	$(PYTHON) scripts/crossings.py > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

curves: $(DEPS)
	$(PYTHON) scripts/datasheet_curves.py curves --runs build/signoff/ibas/spec --out doc

bench: $(DEPS) extraction
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt) $(if $(AT),--at $(AT))

# ------------------------------------------------------------------------------
# Records through the behavioural model, on fresh model bench parameters
# ------------------------------------------------------------------------------
spectrum: $(DEPS) extraction
	signoff sim $(CONFIG) model
	$(PYTHON) -m model.spectrum --events 1000000 --seed 1

dr-sweep: $(DEPS) extraction
	signoff sim $(CONFIG) model
	$(PYTHON) -m model.sweep

# ------------------------------------------------------------------------------
# Layout of the drawn core (build/mag, build/gds) and its picture
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/mag
	mkdir -p build/mag build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ibas_core.tcl </dev/null
	test -s build/mag/ibas_core.mag

# Magic counts the m4-over-m3 overlap over every MIM device beside the kit's
# model, so the core is simulated from its extraction less that overlap
extraction: layout $(DEPS)
	signoff extract -D core_netlist= signoff/ibas_core.toml ibas_core
	mkdir -p build/corrected
	$(PYTHON) scripts/mim_corrected.py build/extracted/ibas_core.spice build/corrected/ibas_core.spice

layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_png.py

clean:
	rm -rf build
