# ============================================================================
# post_cts.tcl   timing repair on the built clock tree
# ============================================================================

# The stock repair after the tree is skipped, because it runs on the SDC as
# read before the tree; this one reads the constraints again with the clock
# propagated.
set ::clock_tree_built 1
source $::env(COUNTERS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
