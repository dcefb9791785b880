# ============================================================================
# route_check.tcl  design rules of the routed sequencer
# ============================================================================

read_db $::env(FINAL_ODB)
drt::check_drc -output_file $::env(DRC_REPORT)
