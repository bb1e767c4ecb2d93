read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_RESULTS)/6_final.odb
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# The derate is set again here in case the SDC reader drops it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

set registers [llength [all_registers]]
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $::env(SLACK_REPORT).max
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 > $::env(SLACK_REPORT).min

puts "registers = $registers"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
