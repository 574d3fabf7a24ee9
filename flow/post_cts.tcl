# ----------------------------------------------------------------------
# post_cts.tcl
# Port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------
# The SDC is read again once the tree exists, so the port delays count from
# the registers' mean clock arrival before repair_timing sees them.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# A load set after the parasitics is timed wrongly until they are estimated again.
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
