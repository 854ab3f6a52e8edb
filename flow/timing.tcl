read_db $::env(ROUTED_ODB)
foreach lib $::env(CORNER_LIBS) {
    read_liberty $lib
}

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_OUT)
read_spef $::env(SPEF_OUT)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns [sta::worst_slack -max]"
puts "hold_slack_ns [sta::worst_slack -min]"
