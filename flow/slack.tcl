# one corner per session, so clock latency never mixes the slow and fast libraries
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# the fanout count crashes unless a check report has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(CHECKS)

set out [open $::env(FIGURES) w]
puts $out [format "setup %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts $out [format "hold %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts $out "slew [sta::max_slew_violation_count]"
puts $out "capacitance [sta::max_capacitance_violation_count]"
puts $out "fanout [sta::max_fanout_violation_count]"
close $out
