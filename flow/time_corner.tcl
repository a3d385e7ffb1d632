# Timing of the routed logic at one Liberty corner, with its extracted parasitics and a 5 % derate
# (benches/flow_run.py runs it once for each corner)
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
