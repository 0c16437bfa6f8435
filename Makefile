PYTHON ?= python3
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check build gds test signoff demo crossings clean

check: build test signoff

build: gds
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# drawn TIA core
gds:
	@$(LAYOUT_PYTHON) -c 'import klayout.db' || { echo 'make gds: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)'; exit 1; }
	$(LAYOUT_PYTHON) layout/tia_core.py build/gds/tia_core.gds

test:
	$(PYTHON) -m pytest -q tgc/tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

demo:
	signoff sim signoff/tgc.toml ramp --corner tt
	$(PYTHON) doc/plot_ramp.py build/signoff/tgc.sim.ramp/spec/ramp/tt build/demo/ramp_envelope.png

crossings:
	$(PYTHON) bench/crossings.py

clean:
	rm -rf build
