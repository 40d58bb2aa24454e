# Timing repair after the tree, with the port budgets taken again from the built tree's mean arrival
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)

# parasitics again, after the SDC's loads
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
