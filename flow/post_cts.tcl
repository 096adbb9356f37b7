# Timing repair on the built tree

# Read the SDC again so that the port budgets count from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold, then legalise the inserted buffers
repair_timing_helper
detailed_placement
check_placement -verbose
