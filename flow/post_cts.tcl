# After clock tree synthesis (POST_CTS_TCL of flow/config.mk): the SDC again with the tree built, then the
# timing repair that the stock flow would have run before (SKIP_CTS_REPAIR_TIMING = 1), and legalisation.
set ::clock_tree_built 1
source $::env(SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
