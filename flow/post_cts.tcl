# Timing repair after the tree, against port budgets that count from it
set ::clock_tree_built 1
source $::env(BAYSONDE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
