# ============================================================================
# post_cts.tcl
# Timing repair on the built clock tree
# ============================================================================

# SDC_FILE is unset at this stage, so the constraints come under their own name.
set ::clock_tree_built 1
source $::env(TUNE_FSM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
