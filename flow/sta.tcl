# Routed timing at one corner

puts "corner $::env(STA_CORNER)"
puts "liberty [file tail $::env(STA_LIBERTY)]"
read_liberty $::env(STA_LIBERTY)
report_units
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wiring with this corner's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)
report_parasitic_annotation

# Report the constraints, worst paths and slacks
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta finished"
