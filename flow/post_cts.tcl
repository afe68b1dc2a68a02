# ============================================================================
#  post_cts.tcl  timing repair once the clock tree is built
# ============================================================================

# The port budgets count from the tree's mean arrival, which the SDC can
# only find once the tree exists, so it is read again before the repair.
set ::clock_tree_built 1
source $::env(NAMLC_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
