# read the sdc again once the tree is built, because port budgets count from it
set ::clock_tree_built 1
read_sdc $::env(ELKORA_SDC)
repair_timing_helper
detailed_placement
