PYTHON ?= python3
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
OPENVAF ?= openvaf
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check build gds test signoff demo crossings records datasheet clean

check: build test signoff

build: gds build/model/tgc.osdi
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# drawn TIA core
gds:
	@$(LAYOUT_PYTHON) -c 'import klayout.db' || { echo 'make gds: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)'; exit 1; }
	$(LAYOUT_PYTHON) layout/tia_core.py build/gds/tia_core.gds

# Verilog-A model
build/model/tgc.osdi: model/tgc.va
	@command -v $(OPENVAF) >/dev/null 2>&1 || { echo "make: $(OPENVAF) is not installed, so the model cannot be built" >&2; exit 1; }
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

test:
	$(PYTHON) -m pytest -q tgc/tests

# Both configurations run at once, so the drawn core's checks fill the cores
# that the channel's last long testbenches leave idle. Each log is printed whole.
signoff:
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; exit $$failed

demo:
	signoff sim signoff/tgc.toml ramp --corner tt
	$(PYTHON) doc/plot_ramp.py build/signoff/tgc.sim.ramp/spec/ramp/tt build/demo/ramp_envelope.png

crossings:
	$(PYTHON) bench/crossings.py

records: records-linearity records-supply_temperature records-mismatch records-echo records-stability

records-%: build
	$(PYTHON) bench/records.py $*

datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
