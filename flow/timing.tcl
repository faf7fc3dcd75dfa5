set corner $::env(CONTROL_CORNER)
set out $::env(CONTROL_OUT)

# DESIGN
read_liberty $::env(CONTROL_LIB)
read_db $::env(CONTROL_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CONTROL_RC_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(CONTROL_SDC)

# REPORTS
check_setup -verbose > $out/$corner.check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

set slacks [open $out/$corner.slack w]
puts $slacks "setup [sta::worst_slack -max]"
puts $slacks "hold [sta::worst_slack -min]"
close $slacks
