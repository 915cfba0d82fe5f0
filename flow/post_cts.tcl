# ==============================================================================
# post_cts.tcl  -  port budgets on the built tree, then timing repair
# ==============================================================================

# The SDC counts port delays from the mean clock arrival, which only exists
# once the tree is built, so it is read again before repair.
set ::clock_tree_built 1
source $::env(KEMRAM_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
