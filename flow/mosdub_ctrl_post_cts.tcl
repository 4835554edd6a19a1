# mosdub_ctrl repair after the clock tree

# Budget the ports against the built tree
set ::clock_tree_built 1
source $::env(MOSDUB_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
