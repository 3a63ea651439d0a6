# timing repair once the clock tree is built, with the SDC read again
set ::clock_tree_built 1
source $::env(TAC_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
