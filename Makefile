# Four-hit ring-oscillator TDC

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
# A whole-macro run holds about 4 GB, so at most four run at once on a 24 GB machine.
SIGNOFF_JOBS ?= 4

GENERATED := benches/convert.sp benches/ripple.sp benches/dnl.sp

include mk/logic.mk

.PHONY: all deps layout ring-picture benches check-generated test test-python signoff convert plot sim clean

all: cosim layout

# Draw the ring; signoff reads the GDS for DRC, LVS and extraction
layout:
	$(PYTHON) layout/ring.py --out build/layout/tdc_ring.gds

# Redraw doc/ring_layout.png with the GDS
ring-picture:
	$(PYTHON) layout/ring.py --out build/layout/tdc_ring.gds --png doc/ring_layout.png

# Install the Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Regenerate the co-simulated benches and the dnl bench
benches:
	$(PYTHON) scripts/gen_benches.py
	$(PYTHON) scripts/gen_dnl.py

# Fail when a committed generated bench differs from its generator's output
check-generated: benches
	git diff --exit-code -- $(GENERATED)

test-python: deps
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole
signoff: all
	SIGNOFF=$(SIGNOFF) SIGNOFF_JOBS=$(SIGNOFF_JOBS) bash scripts/signoff_all.sh
	@echo "signoff/pending:"
	@cat signoff/pending

test: deps check-generated test-python test-logic signoff

# Main job: the whole macro converting four stops at one corner, on transistors
convert: all
	$(SIGNOFF) sim signoff/tdc.toml convert --corner $(CORNER) --out build/convert_$(CORNER)

# Redraw doc/corners.png from the last signoff run
plot: deps
	$(PYTHON) scripts/plot_results.py build/signoff/tdc/spec/values.csv

sim: all
	$(SIGNOFF) sim signoff/tdc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
