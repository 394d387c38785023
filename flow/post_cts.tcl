# ==================================================================================================
# post_cts.tcl: port budgets on the built tree, then repair
# ==================================================================================================
# SDC_FILE is unset by this stage, so config.mk passes the path as CTRL_SDC.
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
