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

# DECISION AND CLOCK GATE
set clock_gate_enables [get_pins -of_objects [get_cells * -filter "ref_name == sky130_fd_sc_hd__dlclkp_1"] -filter "lib_pin_name == GATE"]
if {[llength $clock_gate_enables] != 1} { error "[llength $clock_gate_enables] dlclkp_1 gate pins, not 1" }
report_checks -from [get_ports decision] -path_delay min_max -digits 3 > $out/$corner.decision.rpt
report_checks -to $clock_gate_enables -path_delay min_max -digits 3 > $out/$corner.clock_gate.rpt

proc worst_slack_of {side args} {
  set paths [find_timing_paths -path_delay $side -sort_by_slack {*}$args]
  if {![llength $paths]} { error "no $side path $args" }
  return [get_property [lindex $paths 0] slack]
}

set slacks [open $out/$corner.slack w]
puts $slacks "setup [sta::worst_slack -max]"
puts $slacks "hold [sta::worst_slack -min]"
puts $slacks "decision_setup [worst_slack_of max -from [get_ports decision]]"
puts $slacks "decision_hold [worst_slack_of min -from [get_ports decision]]"
puts $slacks "clock_gate_setup [worst_slack_of max -to $clock_gate_enables]"
puts $slacks "clock_gate_hold [worst_slack_of min -to $clock_gate_enables]"
close $slacks
