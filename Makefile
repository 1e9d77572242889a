# ==============================================================================
# Makefile  IBAS build, benches and sign-off
# ==============================================================================
CONFIG  := signoff/ibas.toml
CORNERS := tt ss_cold ff_hot
PYTHON  ?= python3

.PHONY: pulse test unit signoff levels results crossings bench clean
DEPS := build/python.stamp

# ------------------------------------------------------------------------------
# Python packages of the measurement code
# ------------------------------------------------------------------------------
$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: one pulse through the channel at typical
# ------------------------------------------------------------------------------
pulse: $(DEPS)
	signoff sim $(CONFIG) pulse --corner tt

# ------------------------------------------------------------------------------
# Tests: measurement code, then the whole sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Design aids
# ------------------------------------------------------------------------------
levels: $(DEPS)
	for corner in $(CORNERS); do signoff sim $(CONFIG) levels --corner $$corner || exit 1; \
	  cp build/signoff/ibas.sim.levels/spec/levels/$$corner/run.log build/levels.$$corner.log; done
	$(PYTHON) scripts/levels_table.py $(foreach c,$(CORNERS),build/levels.$(c).log) > doc/levels.rst

results:
	$(PYTHON) scripts/results_table.py

crossings: $(DEPS)
	$(PYTHON) scripts/crossings.py > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

bench: $(DEPS)
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

clean:
	rm -rf build
