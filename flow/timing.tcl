# ============================================================================
# timing.tcl  worst slack of the routed sequencer at one corner
# ============================================================================

# One corner's Liberty only, so no latency mixes two corners
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC_FILE)
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]

# Parasitics
# extract_parasitics leaves the timer unannotated in this OpenROAD, so the
# result is written out as SPEF and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $::env(SPEF_FILE)
read_spef $::env(SPEF_FILE)
report_parasitic_annotation -report_unannotated

# Slack
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
