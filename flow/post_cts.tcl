# Timing repair once the clock tree is built

# The port budgets count from the tree's mean arrival, which exists only now, so the SDC is
# read again before repair. SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(TX_DIGITAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
