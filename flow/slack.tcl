read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
set ::clock_tree_built 1
read_sdc $::env(EMPAC_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# Endpoints left out of timing would make the slack meaningless.
check_setup -verbose -unconstrained_endpoints
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
