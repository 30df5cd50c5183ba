# Timing repair after the clock tree

# Budget the ports against the built tree
# The flow drops SDC_FILE before this stage, so the constraints come in under
# a name of their own.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
