# timing repair after the clock tree

# re-read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(SUMTRIM_SDC)
estimate_parasitics -placement

# repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
