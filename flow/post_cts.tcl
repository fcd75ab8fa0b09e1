# ==============================================================================
# post_cts.tcl: constraints on the built tree, then timing repair
# ==============================================================================
# The port budgets in the SDC follow the tree's arrival, so the SDC is read
# again once the tree exists and repair runs here, not in the CTS step.
set ::clock_tree_built 1
source $::env(VIOTAP_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
