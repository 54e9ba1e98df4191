# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): read the SDC again, so that the port budgets
# count from the built tree's mean arrival, then repair setup and hold at both corners and legalise.
if {![info exists ::env(COUNTER_SDC)] || ![file exists $::env(COUNTER_SDC)]} {
    error "post_cts.tcl: COUNTER_SDC names no file"
}
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
