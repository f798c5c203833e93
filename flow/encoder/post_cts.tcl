# port delays count from the built tree, so read the constraints again
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
repair_timing_helper
detailed_placement
