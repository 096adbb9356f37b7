# Routed controller timing at one corner

# Load one Liberty corner and the routed design
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)

# Extract the routed wires, then read the SDC and annotate again so that its set_load holds
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Derate early paths by 5 % down and late paths by 5 % up
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst path and slack of the check at this corner
set side $::env(TIMING_CHECK)
report_checks -path_delay $side -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $::env(TIMING_REPORT)
report_check_types -violators -max_slew -max_capacitance -max_fanout >> $::env(TIMING_REPORT)
puts "worst_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $side]]]"
