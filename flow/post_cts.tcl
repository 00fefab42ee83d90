# port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# repair with the budgets in place
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
