# ==============================================================================
# post_cts.tcl : timing repair on the built clock tree
# ==============================================================================
set ::clock_tree_built 1
source $::env(OLAVEX_DECIMATOR_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
