# Repair after the clock tree

# Read the constraints again with the tree built, so the port delays count from the registers' mean clock
# arrival, then repair setup and hold against them.
set ::clock_tree_built 1
source $::env(HQ_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
