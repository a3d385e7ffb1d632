# Four-hit ring-oscillator TDC

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
# Each whole-macro run holds about 5 GB, so at most four run at once on a 24 GB machine.
SIGNOFF_JOBS ?= 4

GENERATED := spice/tdc_core.spice spice/tdc_ring.spice spice/tdc_bank.spice spice/tdc_lapcnt.spice \
             benches/convert.sp benches/ripple.sp benches/bank_load.spice benches/core_banks0.spice

include mk/logic.mk

.PHONY: all spice check-generated test test-python signoff convert ripple plot sim clean

all: spice cosim

# Regenerate the arrays and the co-simulated benches
spice:
	$(PYTHON) scripts/gen_ring.py
	$(PYTHON) scripts/gen_bank.py
	$(PYTHON) scripts/gen_lapcnt.py
	$(PYTHON) scripts/gen_core.py
	$(PYTHON) scripts/gen_benches.py

# Fail when a committed generated file differs from its generator's output
check-generated: spice
	git diff --exit-code -- $(GENERATED)

test-python:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

test: check-generated test-python test-logic signoff

# Whole-macro runs, too long for CI: one conversion of the four stops, or the two ripple bursts
convert: all
	$(SIGNOFF) sim benches/long.toml convert --corner $(CORNER) --out build/long/convert_$(CORNER)

ripple: all
	$(SIGNOFF) sim benches/long.toml ripple --corner $(CORNER) --out build/long/ripple_$(CORNER)

# Redraw doc/corners.png from the last signoff run
plot:
	$(PYTHON) scripts/plot_results.py build/signoff/tdc/spec/values.csv

sim: all
	$(SIGNOFF) sim signoff/tdc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
