# Extraction of the routed logic with the platform's OpenRCX rules (benches/flow_run.py)
read_db $::env(FLOW_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
