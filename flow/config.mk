# OpenROAD flow of the control logic, tdc_ctrl, on sky130hd; benches/flow_run.py runs it (make flow)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tdc_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tdc_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/tdc_ctrl.sdc

# Yosys's own Verilog reader stops with a syntax error at the declarations after the adder function;
# slang reads the file
export SYNTH_HDL_FRONTEND = slang

# The product's reference period of 1000 ns, and the offset, ticks and settling of mk/logic.mk
export VERILOG_TOP_PARAMS = T_REF_PS 1000000 N_OFFSET 13 TICK_A 45 TICK_B 15 SETTLE 24

# Yosys's generic abc pass stays out, as the tool notes advise for adders. The adders here are written
# out as gates, and with that pass the route held 1921 cells against 2032, and the longest clk_ref path
# took 58.3 ns against 65.4 (ss at -40 C); both close with a wide margin at 100 ns.
export SYNTH_ARGS = -noabc
# The SDC sets its period through a variable, which the flow's own reading of it misses
export ABC_CLOCK_PERIOD_IN_PS = 100000

# The flow repairs every corner that it holds, so it gets the slow and the fast one
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
# The pins sit on the die edge, clear of the via stacks of a power stripe along the core edge
export CORE_MARGIN      = 4
