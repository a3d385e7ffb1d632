# Control logic

# Keep the including Makefile's default goal
LOGIC_DEFAULT_GOAL := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP      ?= vvp

# The early bench decodes a path offset of 10.78 to 11.34 codes from bank 0 over the
# four corners (extracted ring), so 11 leaves every corner within 0.34 LSB.
TDC_N_OFFSET ?= 13
TDC_TICK_A   ?= 45
TDC_TICK_B   ?= 15
TDC_SETTLE   ?= 24

LOGIC_RTL    := rtl/tdc_ctrl.sv
COSIM_VVP    := build/cosim/tdc_ctrl_cosim.vvp
LOGIC_TB     := model/tdc_core_model.sv tests/logic/tdc_core_harness.sv tests/logic/tdc_ctrl_tb.sv
LOGIC_PARAMS := tests/cases/logic/uniform.params
LOGIC_TB_VVP := build/logic/tdc_ctrl_tb.vvp

.PHONY: cosim test-logic

# Build the d_cosim image on every call, since the defines can change between calls
cosim:
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -s tdc_ctrl_cosim -o $(COSIM_VVP) \
	    -DTDC_N_OFFSET=$(TDC_N_OFFSET) -DTDC_TICK_A=$(TDC_TICK_A) \
	    -DTDC_TICK_B=$(TDC_TICK_B) -DTDC_SETTLE=$(TDC_SETTLE) \
	    $(LOGIC_RTL) benches/cosim/tdc_ctrl_cosim.sv

$(LOGIC_TB_VVP): $(LOGIC_RTL) $(LOGIC_TB)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tdc_ctrl_tb -o $@ $^

# Run the testbench; every failed case must be a listed miss
test-logic: $(LOGIC_TB_VVP)
	$(VVP) -n $< +tdc_params=$(LOGIC_PARAMS) | tee build/logic/tdc_ctrl_tb.log
	python3 scripts/check_misses.py build/logic/tdc_ctrl_tb.log tests/logic/misses.txt

.DEFAULT_GOAL := $(LOGIC_DEFAULT_GOAL)
