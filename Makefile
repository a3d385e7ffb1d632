# Four-hit ring-oscillator TDC

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
# A whole-macro run holds about 4 GB, and there are five of them (convert at four corners and ripple),
# so at most five simulations run at once on a 24 GB machine.
SIGNOFF_JOBS ?= 5

GENERATED := benches/convert.sp benches/ripple.sp benches/timeout.sp benches/dnl.sp

include mk/logic.mk

.PHONY: all deps layout ring-picture benches check-generated test test-python signoff convert convert-transistors characterise flow plot sim crossings clean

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

# Main job: the model converting the convert bench's four stops at one corner, in seconds, from the
# corner's committed parameters
convert:
	$(PYTHON) scripts/model_convert.py --corner $(CORNER) --out build/model_convert_$(CORNER)

# The same stops with the whole macro on transistors and the logic in co-simulation, then the model
# characterised afresh at that corner
convert-transistors: all
	$(SIGNOFF) sim signoff/tdc.toml convert --corner $(CORNER) --out build/convert_$(CORNER)

# Characterise the blocks at one corner and renew its committed model parameters
characterise: all
	$(SIGNOFF) sim signoff/tdc.toml model --corner $(CORNER) --out build/model_$(CORNER)
	cp build/model_$(CORNER)/spec/model/$(CORNER)/model.params model/params/$(CORNER).params

# The control logic through the stock OpenROAD flow to detailed route, timed at the slow and fast
# Liberty corners; the run is left in build/flow
flow:
	$(PYTHON) benches/flow_run.py

# Corner cases and crossings outside CI: each case bench at its rows' corners, then the shortest
# bench of each block at the crossings of the specification's ranges. Two runs at once, since the
# timeout bench is a whole-macro run of about 4 GB.
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low,ff_hot_high,sf,fs,tt_passives_low,tt_passives_high
CROSSING_BENCHES := lsb early merge edges
CASE_BENCHES := timeout holdoff_step hold restart
CROSSINGS_JOBS ?= 2
CROSSINGS_OUT ?= build/crossings

crossings: all
	@rm -rf $(CROSSINGS_OUT); mkdir -p $(CROSSINGS_OUT); status=0; \
	$(SIGNOFF) sim $(CROSSINGS) $(CASE_BENCHES) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/cases \
	    > $(CROSSINGS_OUT)/cases.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSINGS_JOBS) \
	    --out $(CROSSINGS_OUT)/corners > $(CROSSINGS_OUT)/corners.log 2>&1 || status=1; \
	cat $(CROSSINGS_OUT)/cases/spec/table.md $(CROSSINGS_OUT)/corners/spec/table.md > $(CROSSINGS_OUT)/summary.md \
	    || status=1; \
	cat $(CROSSINGS_OUT)/summary.md; \
	echo "logs: $(CROSSINGS_OUT)/cases.log $(CROSSINGS_OUT)/corners.log"; \
	exit $$status

# Redraw the datasheet plots in doc/ from the last signoff run of signoff/tdc.toml
VALUES ?= build/signoff/tdc/spec/values.csv
PLOTS ?= lsb_power interval_errors inl dnl
RUN ?=

plot: deps
	$(PYTHON) scripts/plot_datasheet.py $(VALUES) --plots $(PLOTS) $(if $(RUN),--run "$(RUN)")

sim: all
	$(SIGNOFF) sim signoff/tdc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
