# After the clock tree: read the SDC again with the tree built (propagated clocks, port budgets from the tree's
# latency), repair setup and hold at the slow and fast corners together, and legalise what the repair moved.
set ::clock_tree_built 1
source $::env(NSK_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
