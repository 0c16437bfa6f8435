PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check build test signoff demo crossings records clean

check: build test signoff

build:
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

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

records: records-linearity records-supply_temperature records-mismatch

records-%:
	$(PYTHON) bench/records.py $*
