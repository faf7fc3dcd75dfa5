.csparam frames=2

* LOAD AND BIAS REPLICAS
* The drawn preamplifier and bias are extracted with their devices renumbered, so their
* currents are read from kit-device copies of the loads and of the bias resistor, each
* driven with the drop across its original.
erep_p rep_p 0 vdd xadc.pre_p 1
xrep_p1 rep_p rep_p1 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
xrep_p2 rep_p1 rep_p2 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
xrep_p3 rep_p2 rep_p3 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
xrep_p4 rep_p3 0 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
erep_n rep_n 0 vdd xadc.pre_n 1
xrep_n1 rep_n rep_n1 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
xrep_n2 rep_n1 rep_n2 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
xrep_n3 rep_n2 rep_n3 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
xrep_n4 rep_n3 0 0 sky130_fd_pr__res_high_po w=2.85 l=17.01
erep_bias rep_bias 0 vref xadc.xbias.diode 1
xrep_bias rep_bias 0 0 sky130_fd_pr__res_high_po w=0.69 l=109

.control
set num_threads=1
save i(erep_p) i(erep_n) i(erep_bias)
save i(vvdd) i(vvref) i(vvdd_control) i(vclk) v(code) v(vinp_source) v(vinn_source) v(vref_source) v(xadc.st)
let t0 = 120n
let t_end = t0 + (frames + 1)*800n
* The kit flops need short steps across the 1 ns clock edges. With 0.5 ns
* steps a synchroniser flop passed its input at a falling edge, and at 0.2 ns
* and reltol 1e-3 the frame of 330 read 331. power_half runs at half of both.
let max_step = 0.1n*accuracy
let relative_tolerance = 5e-4*accuracy
option reltol=$&relative_tolerance
tran 0.1n $&t_end 0 $&max_step

* FRAME START CHECK
meas tran t_first_sample when v(xadc.st)=0.8 rise=1
if abs(t_first_sample - t0) > 5n
  echo "power: the first frame started at $&t_first_sample s, not at $&t0 s"
  quit 1
end

* WHOLE FRAMES AFTER THE RESET FRAME
* vvdd feeds the control through vvdd_control, so vdd_ua holds control_ua.
let t_from = t0 + 800n
meas tran charge_vdd integ i(vvdd) from=$&t_from to=$&t_end
meas tran charge_vref integ i(vvref) from=$&t_from to=$&t_end
meas tran charge_control integ i(vvdd_control) from=$&t_from to=$&t_end
let vdd_ua = -charge_vdd/(t_end - t_from)*1e6
let vref_ua = -charge_vref/(t_end - t_from)*1e6
let control_ua = charge_control/(t_end - t_from)*1e6
echo "vdd_ua = $&vdd_ua"
echo "vref_ua = $&vref_ua"
echo "control_ua = $&control_ua"

* BLOCK SHARES
* The preamplifier draws from VDD only through its two loads, and the bias from VREF only
* through its resistor.
let preamp_draw = abs(i(erep_p)) + abs(i(erep_n))
meas tran charge_preamp integ preamp_draw from=$&t_from to=$&t_end
let bias_draw = abs(i(erep_bias))
meas tran charge_bias integ bias_draw from=$&t_from to=$&t_end
let preamp_ua = charge_preamp/(t_end - t_from)*1e6
let bias_ua = charge_bias/(t_end - t_from)*1e6
echo "preamp_ua = $&preamp_ua"
* The preamplifier's draw while it is on, over clocks 10 to 17 of the last frame, is what it
* would draw with its tail on all frame long.
let t_on = t0 + frames*800n + 10*40n
let t_off = t0 + frames*800n + 18*40n
meas tran charge_preamp_on integ preamp_draw from=$&t_on to=$&t_off
let preamp_on_ua = charge_preamp_on/(t_off - t_on)*1e6
echo "preamp_on_ua = $&preamp_on_ua"
echo "bias_ua = $&bias_ua"

* CLOCK PIN CHARGE
* The CLK source charges the clock pins of the flops. The placed control's
* clock buffers take that charge from VDD, so it counts as supply current.
let clock_draw = -i(vclk)*(-i(vclk) gt 0)
meas tran charge_clock integ clock_draw from=$&t_from to=$&t_end
let clock_ua = charge_clock/(t_end - t_from)*1e6
echo "clock_ua = $&clock_ua"
let total_ua = vdd_ua + vref_ua + clock_ua
echo "supply_ua = $&total_ua"

* CODES
meas tran vref_level find v(vref_source) at=10n
let lsb_level = 2*vref_level/1024
let frame = 1
while frame <= frames
  let t_read = t0 + frame*800n + 19.5*40n
  meas tran code_read find v(code) at=$&t_read
  let code_value = floor(code_read + 0.5)
  let t_sample = t0 + frame*800n + 8*40n
  meas tran input_p find v(vinp_source) at=$&t_sample
  meas tran input_n find v(vinn_source) at=$&t_sample
  let ideal_code = floor((input_p - input_n + vref_level)/lsb_level)
  let error = abs(code_value - ideal_code)
  let input_mv = (input_p - input_n)*1000
  echo "frame $&frame input_mv $&input_mv ideal $&ideal_code code $&code_value"
  echo "error_lsb = $&error"
  let frame = frame + 1
end
rusage time
rusage tranpoints
.endc
