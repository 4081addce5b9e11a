set ::clock_tree_built 1
source $::env(CLKGEN_SDC)
repair_timing_helper
source flow/padding.tcl
detailed_placement
