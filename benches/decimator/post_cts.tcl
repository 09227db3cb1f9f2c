# Timing repair once the tree is built

# time the ports against the built tree
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# repair setup and hold at both corners
repair_timing_helper
detailed_placement
