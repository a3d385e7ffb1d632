# Constraints of tdc_ctrl, for the flow of flow/config.mk and the timing in benches/flow_run.py

# clk_ref is 1 MHz in the product and 10 MHz in the transistor benches: timed at the faster use
set period 100.0
create_clock -name clk_ref -period $period [get_ports clk_ref]

# A start edge clocks the refused-start flag, refused_toggle, a second clock domain. Its only path
# within that domain is the flag's own loop through two gates, timed against starts 10 ns apart.
create_clock -name start_pin -period 10.0 [get_ports start_pin]

# Jitter of the clocks through the core's receivers, and margin
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The core drives the inputs through inverters; the outputs drive the core's gates and the macro's pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

set unsynced [get_ports {busy strobe[*] rst_n}]
set banks [get_ports {bank0[*] bank1[*] bank2[*] bank3[*]}]
set_input_delay 0 -clock clk_ref $unsynced
set_input_delay 0 -clock clk_ref $banks

# busy rises only after the start edge that sets it, since the core sets it from that edge through
# the start gate and the busy latch, so the flag's flip-flop must take busy as it was before the edge
set_input_delay -min 0 -clock start_pin -add_delay [get_ports busy]

# The controls go to the core's gates and the results, flags and counts to the chip, each a fifth of
# the period ahead of the next clk_ref edge; cal, en_start and en_stop thus settle while clk_ref is low
set_output_delay -max [expr {0.2 * $period}] -clock clk_ref [all_outputs]
set_output_delay -min 0 -clock clk_ref [all_outputs]

# busy, the strobes and the reset's release come from the core and the chip at any time. busy and
# the strobes are read through two flip-flops (sync_first, sync_second), and the release through the
# awake pair, while every other register holds its reset value across it or, as count, is not read
# before the wake ends. A bound of a tenth of the period, and no hold relation.
set clk_ref_registers [all_registers -clock clk_ref]
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from $unsynced -to $clk_ref_registers
set_false_path -hold -from $unsynced -to $clk_ref_registers

# busy drops ready at once, through one gate: the same tenth of the period, after the output's fifth
# (a path delay to a port counts its output delay)
set_max_delay [expr {0.3 * $period}] -from [get_ports busy] -to [get_ports ready]
set_false_path -hold -from [get_ports busy] -to [get_ports ready]

# The strobes hold the banks from their capture until the clear after the last read, and the logic
# reads a bank at least two periods after its strobe (two synchroniser stages, then the load of DC
# or the drain): a bound of one period, and no hold relation.
set_max_delay $period -ignore_clock_latency -from $banks
set_false_path -hold -from $banks

# The crossings of the two clocks: refused_toggle is read through two flip-flops (refused_first,
# refused_sync), the start pin itself through sync_first, and the flag's own inputs (en_start, busy
# and the reset) are taken by a start edge that can come at any time. A bound of a tenth of the
# reference period, and no hold relation.
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks start_pin]
set_max_delay [expr {0.1 * $period}] -ignore_clock_latency -from [get_clocks start_pin] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks start_pin]
set_false_path -hold -from [get_clocks start_pin] -to [get_clocks clk_ref]
