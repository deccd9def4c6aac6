# Port budgets follow the built tree, so the SDC is read again before timing repair.
set ::clock_tree_built 1
source $::env(CTRL_SDC)

# The SDC's set_load only counts once parasitics are estimated again.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
