* Conversion of a reset frame and `frames` input frames, shared by the
* whole-converter decks. The ideal code of a frame is taken from the source
* voltages at its sampling instant.
.control
set num_threads=1
save v(code) v(vdd) v(vinp_source) v(vinn_source) v(vref_source) v(xadc.decision) v(xadc.st) v(xadc.pre_p) v(xadc.pre_n)
save v(xadc.topp) v(xadc.topn) v(xadc.xcdac.bp9) v(xadc.xcdac.bn9) v(xadc.xcdac.bp8) v(xadc.xcdac.bn8)
let t0 = 120n
let t_end = t0 + (frames + 1)*800n + 40n
tran 0.5n $&t_end

* TIME POINTS
* The CPU budget is counted in accepted time points a frame of 800 ns.
let time_points = length(time)
let time_points_per_frame = time_points/(t_end/800n)
echo "time_points_per_frame = $&time_points_per_frame"

* FRAME START CHECK
meas tran vdd_level find v(vdd) at=10n
meas tran vref_level find v(vref_source) at=10n
meas tran t_first_sample when v(xadc.st)=0.8 rise=1
if abs(t_first_sample - t0) > 5n
  echo "frames: the first frame started at $&t_first_sample s, not at $&t0 s"
  quit 1
end

* CODES AND UNKNOWN DECISIONS
* A decision is unknown when the latch output lies between the thresholds of
* its bridge into the control at a capture edge.
let lsb_level = 2*vref_level/1024
let frame = 0
while frame <= frames
  let unknown = 0
  let clock_index = 10
  while clock_index <= 19
    let t_capture = t0 + frame*800n + clock_index*40n
    meas tran v_decision find v(xadc.decision) at=$&t_capture
    if abs(v_decision - vdd_level/2) < 0.15*vdd_level
      let unknown = unknown + 1
    end
    let clock_index = clock_index + 1
  end
  echo "unknown_decisions = $&unknown"
  if frame > 0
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
  end
  let frame = frame + 1
end

* PREAMP OUTPUT OVERSHOOT
* The latch input gates must not see much more than VDD, so the largest
* excursion of either preamp output above VDD is printed, or 0 if none.
meas tran peak_pre_p max v(xadc.pre_p) from=$&t0 to=$&t_end
meas tran peak_pre_n max v(xadc.pre_n) from=$&t0 to=$&t_end
let peak_pre = peak_pre_p
if peak_pre_n gt peak_pre_p
  let peak_pre = peak_pre_n
end
let overshoot_mv = (peak_pre - vdd_level)*1000
if overshoot_mv lt 0
  let overshoot_mv = 0
end
echo "preamp_overshoot_mv = $&overshoot_mv"

* EXTREME NODE VOLTAGES
* A top plate above VDD or below VSS, or a bottom plate below VSS, forward-biases
* a switch junction, so the extremes over all frames are printed.
meas tran top_p_max max v(xadc.topp) from=$&t0 to=$&t_end
meas tran top_n_max max v(xadc.topn) from=$&t0 to=$&t_end
meas tran top_p_min min v(xadc.topp) from=$&t0 to=$&t_end
meas tran top_n_min min v(xadc.topn) from=$&t0 to=$&t_end
let top_max = max(top_p_max, top_n_max)
let top_min = min(top_p_min, top_n_min)
echo "top_plate_max_v = $&top_max"
echo "top_plate_min_v = $&top_min"
meas tran bottom_p9 min v(xadc.xcdac.bp9) from=$&t0 to=$&t_end
meas tran bottom_n9 min v(xadc.xcdac.bn9) from=$&t0 to=$&t_end
meas tran bottom_p8 min v(xadc.xcdac.bp8) from=$&t0 to=$&t_end
meas tran bottom_n8 min v(xadc.xcdac.bn8) from=$&t0 to=$&t_end
let bottom_min = min(min(bottom_p9, bottom_n9), min(bottom_p8, bottom_n8))
echo "bottom_plate_min_v = $&bottom_min"
.endc
