# Timing repair after the clock tree
# The SDC is read again once the tree exists, so that the port delays count
# from the registers' mean clock arrival rather than from an ideal clock.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
