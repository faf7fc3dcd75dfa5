* MID-SCALE INPUT
vinp vinp_source 0 {vcm+(-vref+512.5*lsb)/2}
vinn vinn_source 0 {vcm-(-vref+512.5*lsb)/2}

.control
set num_threads=1
save v(code) v(xadc.st)
tran 0.5n 8.92u 0 $&max_step

* TIME POINTS
* The CPU budget is counted in accepted time points a frame of 800 ns.
let time_points = length(time)
let time_points_per_frame = time_points/(8.92u/800n)
echo "time_points_per_frame = $&time_points_per_frame"

* FRAME START CHECK
let t0 = 120n
meas tran t_first_sample when v(xadc.st)=0.8 rise=1
if abs(t_first_sample - t0) > 5n
  echo "ripple: the first frame started at $&t_first_sample s, not at $&t0 s"
  quit 1
end

* SHIFT AGAINST THE CLEAN FRAME
* Frame 1 runs at the clamped mean, frames 2 to 10 with ripple.
let frame = 1
while frame <= 10
  let t_read = t0 + frame*800n + 19.5*40n
  meas tran code_read find v(code) at=$&t_read
  let code_value = floor(code_read + 0.5)
  if frame = 1
    let clean_code = code_value
    echo "ripple clean frame code $&code_value"
  else
    let shift = abs(code_value - clean_code)
    echo "ripple frame $&frame code $&code_value"
    echo "code_shift_lsb = $&shift"
  end
  let frame = frame + 1
end
rusage time
rusage tranpoints
.endc
