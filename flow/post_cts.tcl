# the SDC propagates the clock only once the tree is built, so it is read again
# here and the repair runs after it in place of the stock one
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
