# ==============================================================================
# post_cts.tcl  timing repair on the built clock tree
# ==============================================================================
# The flow has unset SDC_FILE by now, so the constraints come by their own name.
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
