# worst slack of the routed block at one corner

# read the routed block and the corner's library
read_db $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIB)

# extract with the corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

# The SDC sets loads, which are timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# report the worst paths and the limits
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print the worst slack in ns
puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
