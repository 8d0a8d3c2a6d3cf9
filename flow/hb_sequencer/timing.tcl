# hb_sequencer routed timing at one corner

# load the routed block with one corner's Liberty
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# list what the timer cannot check
check_setup -verbose

# print the worst paths, then the worst slacks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
