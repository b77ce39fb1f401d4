# After the clock tree (the stock flow's own repair skipped with
# SKIP_CTS_REPAIR_TIMING = 1): read the project's SDC again with the tree
# built, so that the clocks are propagated, then repair setup and hold at
# both corners and legalise.
set ::clock_tree_built 1
read_sdc $::env(ZARIN_SDC)
repair_timing_helper
detailed_placement
