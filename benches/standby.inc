* EN stays low from the operating point on, so the control starts in reset with its clock gated,
* every switch open and the bias branch cut, while CLK keeps running.
.include benches/converter_gates.inc
.param enable_time=1

* SUPPLY AND INPUTS
vvdd vdd 0 {vdd}
vinp vinp_source 0 {vcm}
vinn vinn_source 0 {vcm}

.control
set num_threads=1
save i(vvdd) i(vvref) i(vvdd_control) i(vclk) v(vdd) v(xadc.st) v(xadc.amp) v(xadc.bias_en) v(xadc.nbias) v(valid)

* Step and tolerance of the power deck, where half of both gives the same codes.
* standby_half runs at half of both.
let max_step = 0.1n*accuracy
let relative_tolerance = 5e-4*accuracy
option reltol=$&relative_tolerance
tran 0.1n 480n 0 $&max_step

* STANDBY STATE
meas tran st_peak max v(xadc.st) from=0 to=480n
meas tran amp_peak max v(xadc.amp) from=0 to=480n
meas tran bias_enable_peak max v(xadc.bias_en) from=0 to=480n
meas tran valid_peak max v(valid) from=0 to=480n
meas tran vdd_level find v(vdd) at=10n
if st_peak > vdd_level/2 or amp_peak > vdd_level/2 or bias_enable_peak > vdd_level/2 or valid_peak > vdd_level/2
  echo "standby: a switch, the tail, the bias or VALID turned on with EN low"
  quit 1
end

* CURRENTS OVER WHOLE CLOCKS
* Eight clocks after four for the start, as in the power deck, the clock pins' charge included.
let t_from = 160n
let t_to = 480n
meas tran charge_vdd integ i(vvdd) from=$&t_from to=$&t_to
meas tran charge_vref integ i(vvref) from=$&t_from to=$&t_to
meas tran charge_control integ i(vvdd_control) from=$&t_from to=$&t_to
let clock_draw = -i(vclk)*(-i(vclk) gt 0)
meas tran charge_clock integ clock_draw from=$&t_from to=$&t_to
let vdd_ua = -charge_vdd/(t_to - t_from)*1e6
let vref_ua = -charge_vref/(t_to - t_from)*1e6
let control_ua = charge_control/(t_to - t_from)*1e6
let clock_ua = charge_clock/(t_to - t_from)*1e6
* VREF may take back a few nA of leakage, which counts against the reference all the same.
let standby_ua = vdd_ua + abs(vref_ua) + clock_ua
echo "vdd_ua = $&vdd_ua"
echo "vref_ua = $&vref_ua"
echo "control_ua = $&control_ua"
echo "clock_ua = $&clock_ua"
echo "standby_ua = $&standby_ua"
meas tran nbias_level find v(xadc.nbias) at=$&t_to
echo "standby_nbias_v = $&nbias_level"
rusage time
rusage tranpoints
.endc
