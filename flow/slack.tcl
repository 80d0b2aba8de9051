# Routed timing at one corner

set corner $::env(FLOW_CORNER)
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_cmd_units -time ns
set_propagated_clock [all_clocks]

# Extract with the corner's own RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

puts "corner $corner"
puts "liberty [file tail $::env(FLOW_LIBERTY)]"
puts "rc rules [file tail $::env(FLOW_RC_RULES)]"

# Paths
check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

# Worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
