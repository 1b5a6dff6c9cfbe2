# PORT BUDGETS AFTER THE TREE
# The stock repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING) because it would run
# before the SDC's port delays count from the built tree; this repairs once they do.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
