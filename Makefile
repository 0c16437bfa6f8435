PYTHON ?= python3
OPENVAF ?= openvaf
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check build test signoff demo crossings records clean

check: build test signoff

build: build/model/tgc.osdi
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

build/model/tgc.osdi: model/tgc.va
	@command -v $(OPENVAF) >/dev/null 2>&1 || { echo "make: $(OPENVAF) is not installed, so the model cannot be built" >&2; exit 1; }
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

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

records: records-linearity records-supply_temperature records-mismatch records-echo

records-%:
	$(PYTHON) bench/records.py $*
