borsar wake-up from standby: error of the first strobed frame
* EN is low from the operating point on and rises between clock edges. The control's
* synchroniser starts the first frame at the third rising edge after EN, that frame is not
* strobed, and the next one must convert the held input. EN then falls again in clock 10
* of the fourth frame, the input moves during the standby, and the converter wakes a
* second time.
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu
.param enable_time=213n standby_time=2325n standby_end=3333n

* SUPPLY AND INPUT
* The centre of code 690 puts VINP at 0.81 V, the weakest point of the input switches.
* The centre of code 988 follows during the second standby.
vvdd vdd 0 {vdd}
.param vd_first={-vref+690.5*lsb} vd_second={-vref+988.5*lsb}
vinp vinp_source 0 pwl(0 {vcm+vd_first/2} 2400n {vcm+vd_first/2} {2400n+tedge} {vcm+vd_second/2})
vinn vinn_source 0 pwl(0 {vcm-vd_first/2} 2400n {vcm-vd_first/2} {2400n+tedge} {vcm-vd_second/2})

.control
set num_threads=1
save v(code) v(valid) v(vdd) v(vref_source) v(vinp_source) v(vinn_source) v(xadc.st) v(xadc.nbias) v(xadc.topp) v(xadc.topn)

* Each wake starts its first frame at the third rising edge after EN, and the frame after
* it is strobed in clock 19.
compose first_frame values 320n 3440n
let t_end = first_frame[1] + 2*800n + 40n
tran 0.5n $&t_end

* TIME POINTS
* The CPU budget is counted in accepted time points a frame of 800 ns.
let time_points = length(time)
let time_points_per_frame = time_points/(t_end/800n)
echo "time_points_per_frame = $&time_points_per_frame"

meas tran vdd_level find v(vdd) at=10n
meas tran vref_level find v(vref_source) at=10n
let half = vdd_level/2
let lsb_level = 2*vref_level/1024

* FRAME TIMING
meas tran t_first_sample when v(xadc.st)=0.8 rise=1
if abs(t_first_sample - first_frame[0]) > 5n
  echo "wake: the first frame started at $&t_first_sample s, not at 320 ns"
  quit 1
end

* FIRST STROBED FRAME OF EACH WAKE
* The frame that EN cut short is never strobed, so the second strobe belongs to the
* second wake.
let wake = 0
while wake < 2
  let count = wake + 1
  let t_strobe = first_frame[wake] + 800n + 19*40n
  let t_valid = 0
  meas tran t_valid when v(valid)=$&half rise=$&count
  if abs(t_valid - t_strobe) > 5n
    echo "wake: VALID rose at $&t_valid s, not in clock 19 of the second frame after wake $&count at $&t_strobe s"
    quit 1
  end
  let t_read = first_frame[wake] + 800n + 19.5*40n
  meas tran code_read find v(code) at=$&t_read
  let code_value = floor(code_read + 0.5)
  let t_sample = first_frame[wake] + 800n + 8*40n
  meas tran input_p find v(vinp_source) at=$&t_sample
  meas tran input_n find v(vinn_source) at=$&t_sample
  let ideal_code = floor((input_p - input_n + vref_level)/lsb_level)
  let error = abs(code_value - ideal_code)
  echo "wake $&count ideal $&ideal_code code $&code_value"
  echo "wake_error_lsb = $&error"
  let wake = wake + 1
end

* STATE IN STANDBY
* The bias at the first decision after the first wake, and the top plates left floating by
* the frame that EN cut short.
let t_decide = first_frame[0] + 800n + 9.5*40n
meas tran nbias_wake find v(xadc.nbias) at=$&t_decide
echo "wake_nbias_v = $&nbias_wake"
meas tran top_p_standby max v(xadc.topp) from=2330n to=3333n
meas tran top_n_standby max v(xadc.topn) from=2330n to=3333n
let top_standby = max(top_p_standby, top_n_standby)
echo "standby_top_plate_max_v = $&top_standby"
rusage time
rusage tranpoints
.endc
.end
