# The output budgets count from the built tree, so the SDC is read again
# before repair. Parasitics are then estimated again, because a load that the
# SDC sets after them is timed wrongly.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
