# CLOCK
create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ENVIRONMENT
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {decision rst_n en test_mode test_code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_max_transition 1.5 [current_design]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The decision counts from latch_clk at the block's pin, so the latch clock's insertion delay is in
# both checks. With a reference pin the edge named is the pin's own: latch_clk rises when the latch
# fires and falls when the rising edge that captures the decision resets it. The SR latch holds the
# decision through that reset, so a minimum of 0 after it is conservative.
set_input_delay -clock clk -reference_pin [get_ports latch_clk] -max 10 [get_ports decision]
set_input_delay -clock clk -reference_pin [get_ports latch_clk] -clock_fall -min 0 -add_delay [get_ports decision]

# Outputs change after either edge, so each is held to within 5 ns of both.
set steady_outputs [get_ports -filter "direction == output && name != latch_clk" *]
set_output_delay {*}$outside -max 15 $steady_outputs
set_output_delay {*}$outside -clock_fall -max 15 -add_delay $steady_outputs
set_output_delay {*}$outside -min 0 -add_delay $steady_outputs
set_output_delay {*}$outside -clock_fall -min 0 -add_delay $steady_outputs

# latch_clk is the clock itself. It must follow either edge at the registers within 2 ns, so the latch
# fires close to the middle of each trial. It has no early bound, because the decision's hold counts from it.
set_output_delay {*}$outside -max 18 [get_ports latch_clk]
set_output_delay {*}$outside -clock_fall -max 18 -add_delay [get_ports latch_clk]

# LATCH CLOCK GATE
proc latch_clock_gate {} {
  set net latch_clk
  for {set step 0} {$step < 8} {incr step} {
    set driver [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    if {[llength $inputs] == 2} {
      foreach pin $inputs {
        if {[sta::is_clock $pin]} { set clock $pin } else { set enable $pin }
      }
      if {![info exists clock] || ![info exists enable]} break
      set sense [get_property [get_timing_edges -from $clock -to $driver] sense]
      return [list $clock $enable $sense]
    }
    if {[llength $inputs] != 1} break
    set net [get_full_name [get_nets -of_objects $inputs]]
  }
  error "latch_clk is not driven by a two-input clock gate"
}

# OpenSTA infers clock-gating checks only where the gated clock reaches a register, and latch_clk
# leaves the block, so the gating check is a data check between the gate's clock and enable pins.
lassign [latch_clock_gate] gate_clock gate_enable gate_sense
switch $gate_sense {
  negative_unate { lassign {fall rise} opens closes }
  positive_unate { lassign {rise fall} opens closes }
  default { error "the latch clock gate is $gate_sense from its clock pin" }
}
set_data_check -${opens}_from $gate_clock -to $gate_enable -setup 0.5
set_data_check -${closes}_from $gate_clock -to $gate_enable -hold 0.1

# A data check is a zero-cycle check. The enable launched by a rising edge must settle before the
# gate opens half a period later and must not move before that same rising edge reaches the gate.
set_multicycle_path -setup 1 -through $gate_enable
set_multicycle_path -hold -1 -through $gate_enable

# The enable moves only while the clock holds the gate shut, which the checks above ensure, so it never
# reaches latch_clk.
set_false_path -through $gate_enable -to [get_ports latch_clk]

# ASYNCHRONOUS AND QUASI-STATIC INPUTS
set_input_delay {*}$outside 0 [get_ports {rst_n en test_mode test_code[*]}]

# rst_n and en are released through the two-flop synchroniser, so only their delay is bounded.
set_max_delay 20 -ignore_clock_latency -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# test_mode passes a two-flop synchroniser before it is used.
set_max_delay 20 -ignore_clock_latency -from [get_ports test_mode]
set_false_path -hold -from [get_ports test_mode]

# test_code is taken only at a frame boundary while it is held steady.
set_max_delay 20 -ignore_clock_latency -from [get_ports {test_code[*]}]
set_false_path -hold -from [get_ports {test_code[*]}]
