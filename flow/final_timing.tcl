read_liberty $::env(CAL_LIB)
read_db $::env(CAL_ODB)
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
read_spef $::env(CAL_SPEF)

# EXCEPTION AND CONSTRAINT CHECKS
# The 33 register bits that load on a step enable, each with its own hold
# mux, and the 7 that load on capture.
set registers [llength $step_registers]
set muxes [llength $next_state]
set captures [llength $capture_registers]
if {$registers != 33 || $muxes != 33 || $captures != 7} {
    error "multicycles name $registers step registers, $muxes mux pins and $captures capture registers, 33, 33 and 7 expected"
}
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

# PATHS
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# A slack far beyond the period means that no path was timed.
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 100 || abs($hold) > 100} {
    error "no timed path: setup slack $setup, hold slack $hold"
}
puts "setup_slack_ns [format %.4f $setup]"
puts "hold_slack_ns [format %.4f $hold]"
