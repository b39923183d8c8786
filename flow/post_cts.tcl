# Port budgets again, now against the built tree, then the deferred timing repair
set ::clock_tree_built 1
source $::env(TRIM_CTRL_SDC)
repair_timing_helper
detailed_placement
