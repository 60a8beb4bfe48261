# port budgets against the built tree, then the repair that the flow skipped
set ::clock_tree_built 1
source $::env(HULRC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
