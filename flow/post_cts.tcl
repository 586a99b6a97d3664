# Timing repair after the clock tree

# Read the port delays again against the built tree
set ::clock_tree_built 1
source $::env(DECIM_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
