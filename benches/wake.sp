borsar wake-up from standby: error of the first strobed frame
* EN is low from the operating point on and rises between clock edges. The control's
* synchroniser starts the first frame at the third rising edge after EN, that frame is not
* strobed, and the next one must convert the held input.
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear
.param enable_time=213n

* SUPPLY AND INPUT
* The centre of code 690 puts VINP at 0.81 V, the weakest point of the input switches.
vvdd vdd 0 {vdd}
.param vd={-vref+690.5*lsb}
vinp vinp_source 0 {vcm+vd/2}
vinn vinn_source 0 {vcm-vd/2}

.control
set num_threads=1
save v(code) v(valid) v(vdd) v(vref_source) v(vinp_source) v(vinn_source) v(xadc.st) v(xadc.nbias) v(xadc.amp)
let t_enable = 213n
let t_first = 320n
let t_end = t_first + 2*800n + 40n
tran 0.5n $&t_end

* FRAME TIMING
meas tran t_first_sample when v(xadc.st)=0.8 rise=1
if abs(t_first_sample - t_first) > 5n
  echo "wake: the first frame started at $&t_first_sample s, not at $&t_first s"
  quit 1
end
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
meas tran t_valid when v(valid)=$&half rise=1
let t_strobe = t_first + 800n + 19*40n
if abs(t_valid - t_strobe) > 5n
  echo "wake: VALID first rose at $&t_valid s, not in clock 19 of the second frame at $&t_strobe s"
  quit 1
end

* FIRST STROBED FRAME
meas tran vref_level find v(vref_source) at=10n
let lsb_level = 2*vref_level/1024
let t_read = t_first + 800n + 19.5*40n
meas tran code_read find v(code) at=$&t_read
let code_value = floor(code_read + 0.5)
let t_sample = t_first + 800n + 8*40n
meas tran input_p find v(vinp_source) at=$&t_sample
meas tran input_n find v(vinn_source) at=$&t_sample
let ideal_code = floor((input_p - input_n + vref_level)/lsb_level)
let error = abs(code_value - ideal_code)
echo "ideal $&ideal_code code $&code_value"
echo "wake_error_lsb = $&error"

* BIAS AT THE FIRST DECISION
let t_decide = t_first + 800n + 9.5*40n
meas tran nbias_wake find v(xadc.nbias) at=$&t_decide
echo "wake_nbias_v = $&nbias_wake"
rusage time
rusage tranpoints
.endc
.end
