# Routed trim logic at one corner

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc

# Time on the flow's RC extraction of the routed nets
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation
set_propagated_clock [all_clocks]

# Derate early and late paths by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# List what the constraints leave untimed
puts "== check_setup"
check_setup -verbose
puts "== end of check_setup"

# Report the worst paths and slacks
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
