# After clock tree synthesis: re-read the SDC with the tree built (propagated
# clock), then repair setup and hold at both corners, and legalise.
set ::clock_tree_built 1
source $::env(BADGE_SDC)
repair_timing_helper
detailed_placement
