# Timing repair after the clock tree

# Propagate the built tree before repairing
set ::clock_tree_built 1
source $::env(RB_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
