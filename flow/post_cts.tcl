# Repair after clock tree

# read constraints against the built tree
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
