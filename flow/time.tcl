# Routed timing at one corner

# read the routed design and this corner's Liberty
set corner $::env(TIME_CORNER)
read_liberty $::env(TIME_LIB)
read_db $::env(TIME_ODB)

# extract at this corner's RC
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(TIME_RC_RULES)
write_spef $::env(TIME_SPEF)

# Read the constraints before the parasitics, because a load set after read_spef is timed wrongly.
set ::clock_tree_built 1
read_sdc $::env(TIME_SDC)
read_spef $::env(TIME_SPEF)

# report paths and limits
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
check_setup -verbose

# Report the limits before counting them: the fanout count alone crashes a fresh session.
report_check_types -max_slew -max_capacitance -max_fanout -violators

# write the figures
set report [open $::env(TIME_REPORT) w]
puts $report "corner $corner"
puts $report "liberty [file tail $::env(TIME_LIB)]"
puts $report "rc [file tail $::env(TIME_RC_RULES)]"
puts $report "period_ns [format %.3f [sta::time_sta_ui [[sta::find_clock clk] period]]]"
puts $report "setup_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
close $report
