* CONVERTER WITH THE CONTROL IN ICARUS
* Eight frames after the reset frame. The latch decision is read at every
* capture edge, so that the control can be run again as kit cells on the same
* decisions.
.include benches/dc_inputs.inc
.include benches/converter.inc
.options method=gear

.control
set num_threads=1
save i(vvdd) i(vvref) v(code) v(xadc.decision) v(xadc.st) v(vinp_source) v(vinn_source) v(vref_source) v(vdd)
let t0 = 120n
tran 0.5n 7.36u

* FRAME START CHECK
meas tran t_first_sample when v(xadc.st)=0.8 rise=1
if abs(t_first_sample - t0) > 5n
  echo "power: the first frame started at $&t_first_sample s, not at $&t0 s"
  quit 1
end

* WHOLE FRAMES AFTER THE RESET FRAME
let t_from = t0 + 800n
let t_to = t0 + 9*800n
meas tran charge_vdd integ i(vvdd) from=$&t_from to=$&t_to
meas tran charge_vref integ i(vvref) from=$&t_from to=$&t_to
let vdd_ua = -charge_vdd/(t_to - t_from)*1e6
let vref_ua = -charge_vref/(t_to - t_from)*1e6
echo "measured converter_vdd_ua $&vdd_ua"
echo "measured converter_vref_ua $&vref_ua"

* DECISIONS AND CODES
meas tran vdd_level find v(vdd) at=10n
let frame = 0
while frame <= 8
  let clock_index = 10
  while clock_index <= 19
    let t_capture = t0 + frame*800n + clock_index*40n
    meas tran decision_level find v(xadc.decision) at=$&t_capture
    let level = 0
    if decision_level > vdd_level/2
      let level = 1
    end
    echo "decision $&frame $&clock_index $&level"
    let clock_index = clock_index + 1
  end
  if frame > 0
    let t_read = t0 + frame*800n + 19.5*40n
    meas tran code_read find v(code) at=$&t_read
    let code_value = floor(code_read + 0.5)
    echo "code $&frame $&code_value"
  end
  let frame = frame + 1
end
.endc
