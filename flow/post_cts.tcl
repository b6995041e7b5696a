# After the clock tree: read the constraints again so that the port budgets count from the
# registers' mean clock arrival, then repair setup and hold and legalise what moved.
set ::clock_tree_built 1
source $::env(HAVRING_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
