# bpa_seq slack at one corner

read_liberty $::env(SLACK_LIB)
read_verilog $::env(SLACK_RESULTS)/6_final.v
link_design bpa_seq
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_RESULTS)/6_final.spef

# Report annotation and unconstrained pins
# run_flow.sh fails on any warning here, and on INF when nothing is timed.
report_parasitic_annotation
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
