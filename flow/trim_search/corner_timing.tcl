# Routed trim search at one corner: its own Liberty, the flow's extraction and the committed SDC
foreach name {RESULTS_DIR CORNER CORNER_LIB TRIM_SEARCH_SDC TIMING_DIR} {
    if {![info exists ::env($name)]} { error "corner_timing.tcl: $name is not set" }
}
set corner $::env(CORNER)
set prefix $::env(TIMING_DIR)/$corner

read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)

read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)

# The SDC's output loads came after the parasitics, which are read again so that the loads are timed.
read_spef $::env(RESULTS_DIR)/6_final.spef
write_sdc -no_timestamp $prefix.sdc

# rst_n has no input delay on purpose (the SDC bounds it by a max delay), so that check is left out
puts "== check_setup $corner"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== setup $corner"
report_worst_slack -max -digits 4
puts "== hold $corner"
report_worst_slack -min -digits 4
puts "== end $corner"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 > $prefix.max.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 > $prefix.min.rpt
