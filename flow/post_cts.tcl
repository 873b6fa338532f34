# Timing repair after CTS

# time the ports against the built tree
set ::clock_tree_built 1
source $::env(WAKE_CORR_SDC)
estimate_parasitics -placement

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
