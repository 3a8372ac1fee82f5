# ============================================================================
# post_cts.tcl -- port budgets on the built tree, then repair
# ============================================================================

# Read the constraints again with the tree built, so the port delays count
# from the clock's arrival at the registers; SDC_FILE is unset at this step.
set ::clock_tree_built 1
source $::env(RAIL_CTRL_SDC)

repair_timing_helper
detailed_placement
