# Sequencer timing at one corner

# Load the routed design with one corner's Liberty
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Extract the routing
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Report
set library [file rootname [file tail $::env(TIMING_LIB)]]
puts "timing: corner $::env(TIMING_CORNER), library $library, [llength [get_cells *]] instances"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_antennas
