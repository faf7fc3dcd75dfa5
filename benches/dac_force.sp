borsar DAC-force frames and recovery after forced codes at the far ends
* FRAMES
* Frame 0 is the reset frame. Frames 1 to 3 hold the centre of code 555 and force 556, 556 and
* 555; frame 1 follows the change of mode, so it is not strobed. Frame 4 forces 1023 against the
* centre of code 0, which lifts TOPP furthest, and frame 5 converts the centre of code 690 in
* normal mode. Frames 6 and 7 do the same with code 0 against the centre of code 1023 (TOPN)
* and then the centre of code 330.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param vd0={-vref+555.5*lsb} mode0=0 code0=0
.param vd1={-vref+555.5*lsb} mode1=1 code1=556
.param vd2={-vref+555.5*lsb} mode2=1 code2=556
.param vd3={-vref+555.5*lsb} mode3=1 code3=555
.param vd4={-vref+0.5*lsb} mode4=1 code4=1023
.param vd5={-vref+690.5*lsb} mode5=0 code5=0
.param vd6={-vref+1023.5*lsb} mode6=1 code6=0
.param vd7={-vref+330.5*lsb} mode7=0 code7=0
.param vd8={vd7} mode8=0 code8=0
.param vd9={vd8} vd10={vd8}
.include benches/inputs.inc

.include benches/testbench.inc

* TEST PINS
* Mode and code change with the input, 5 ns after the input switches open, and are taken at the
* next frame boundary.
vtest_mode test_mode 0 pwl(0 {vdd*mode0}
+ {ts1} {vdd*mode0} {ts1+tedge} {vdd*mode1}
+ {ts2} {vdd*mode1} {ts2+tedge} {vdd*mode2}
+ {ts3} {vdd*mode2} {ts3+tedge} {vdd*mode3}
+ {ts4} {vdd*mode3} {ts4+tedge} {vdd*mode4}
+ {ts5} {vdd*mode4} {ts5+tedge} {vdd*mode5}
+ {ts6} {vdd*mode5} {ts6+tedge} {vdd*mode6}
+ {ts7} {vdd*mode6} {ts7+tedge} {vdd*mode7}
+ {ts8} {vdd*mode7} {ts8+tedge} {vdd*mode8})
vtest_code0 test_code0 0 pwl(0 {vdd*bit(code0,0)}
+ {ts1} {vdd*bit(code0,0)} {ts1+tedge} {vdd*bit(code1,0)}
+ {ts2} {vdd*bit(code1,0)} {ts2+tedge} {vdd*bit(code2,0)}
+ {ts3} {vdd*bit(code2,0)} {ts3+tedge} {vdd*bit(code3,0)}
+ {ts4} {vdd*bit(code3,0)} {ts4+tedge} {vdd*bit(code4,0)}
+ {ts5} {vdd*bit(code4,0)} {ts5+tedge} {vdd*bit(code5,0)}
+ {ts6} {vdd*bit(code5,0)} {ts6+tedge} {vdd*bit(code6,0)}
+ {ts7} {vdd*bit(code6,0)} {ts7+tedge} {vdd*bit(code7,0)}
+ {ts8} {vdd*bit(code7,0)} {ts8+tedge} {vdd*bit(code8,0)})
vtest_code1 test_code1 0 pwl(0 {vdd*bit(code0,1)}
+ {ts1} {vdd*bit(code0,1)} {ts1+tedge} {vdd*bit(code1,1)}
+ {ts2} {vdd*bit(code1,1)} {ts2+tedge} {vdd*bit(code2,1)}
+ {ts3} {vdd*bit(code2,1)} {ts3+tedge} {vdd*bit(code3,1)}
+ {ts4} {vdd*bit(code3,1)} {ts4+tedge} {vdd*bit(code4,1)}
+ {ts5} {vdd*bit(code4,1)} {ts5+tedge} {vdd*bit(code5,1)}
+ {ts6} {vdd*bit(code5,1)} {ts6+tedge} {vdd*bit(code6,1)}
+ {ts7} {vdd*bit(code6,1)} {ts7+tedge} {vdd*bit(code7,1)}
+ {ts8} {vdd*bit(code7,1)} {ts8+tedge} {vdd*bit(code8,1)})
vtest_code2 test_code2 0 pwl(0 {vdd*bit(code0,2)}
+ {ts1} {vdd*bit(code0,2)} {ts1+tedge} {vdd*bit(code1,2)}
+ {ts2} {vdd*bit(code1,2)} {ts2+tedge} {vdd*bit(code2,2)}
+ {ts3} {vdd*bit(code2,2)} {ts3+tedge} {vdd*bit(code3,2)}
+ {ts4} {vdd*bit(code3,2)} {ts4+tedge} {vdd*bit(code4,2)}
+ {ts5} {vdd*bit(code4,2)} {ts5+tedge} {vdd*bit(code5,2)}
+ {ts6} {vdd*bit(code5,2)} {ts6+tedge} {vdd*bit(code6,2)}
+ {ts7} {vdd*bit(code6,2)} {ts7+tedge} {vdd*bit(code7,2)}
+ {ts8} {vdd*bit(code7,2)} {ts8+tedge} {vdd*bit(code8,2)})
vtest_code3 test_code3 0 pwl(0 {vdd*bit(code0,3)}
+ {ts1} {vdd*bit(code0,3)} {ts1+tedge} {vdd*bit(code1,3)}
+ {ts2} {vdd*bit(code1,3)} {ts2+tedge} {vdd*bit(code2,3)}
+ {ts3} {vdd*bit(code2,3)} {ts3+tedge} {vdd*bit(code3,3)}
+ {ts4} {vdd*bit(code3,3)} {ts4+tedge} {vdd*bit(code4,3)}
+ {ts5} {vdd*bit(code4,3)} {ts5+tedge} {vdd*bit(code5,3)}
+ {ts6} {vdd*bit(code5,3)} {ts6+tedge} {vdd*bit(code6,3)}
+ {ts7} {vdd*bit(code6,3)} {ts7+tedge} {vdd*bit(code7,3)}
+ {ts8} {vdd*bit(code7,3)} {ts8+tedge} {vdd*bit(code8,3)})
vtest_code4 test_code4 0 pwl(0 {vdd*bit(code0,4)}
+ {ts1} {vdd*bit(code0,4)} {ts1+tedge} {vdd*bit(code1,4)}
+ {ts2} {vdd*bit(code1,4)} {ts2+tedge} {vdd*bit(code2,4)}
+ {ts3} {vdd*bit(code2,4)} {ts3+tedge} {vdd*bit(code3,4)}
+ {ts4} {vdd*bit(code3,4)} {ts4+tedge} {vdd*bit(code4,4)}
+ {ts5} {vdd*bit(code4,4)} {ts5+tedge} {vdd*bit(code5,4)}
+ {ts6} {vdd*bit(code5,4)} {ts6+tedge} {vdd*bit(code6,4)}
+ {ts7} {vdd*bit(code6,4)} {ts7+tedge} {vdd*bit(code7,4)}
+ {ts8} {vdd*bit(code7,4)} {ts8+tedge} {vdd*bit(code8,4)})
vtest_code5 test_code5 0 pwl(0 {vdd*bit(code0,5)}
+ {ts1} {vdd*bit(code0,5)} {ts1+tedge} {vdd*bit(code1,5)}
+ {ts2} {vdd*bit(code1,5)} {ts2+tedge} {vdd*bit(code2,5)}
+ {ts3} {vdd*bit(code2,5)} {ts3+tedge} {vdd*bit(code3,5)}
+ {ts4} {vdd*bit(code3,5)} {ts4+tedge} {vdd*bit(code4,5)}
+ {ts5} {vdd*bit(code4,5)} {ts5+tedge} {vdd*bit(code5,5)}
+ {ts6} {vdd*bit(code5,5)} {ts6+tedge} {vdd*bit(code6,5)}
+ {ts7} {vdd*bit(code6,5)} {ts7+tedge} {vdd*bit(code7,5)}
+ {ts8} {vdd*bit(code7,5)} {ts8+tedge} {vdd*bit(code8,5)})
vtest_code6 test_code6 0 pwl(0 {vdd*bit(code0,6)}
+ {ts1} {vdd*bit(code0,6)} {ts1+tedge} {vdd*bit(code1,6)}
+ {ts2} {vdd*bit(code1,6)} {ts2+tedge} {vdd*bit(code2,6)}
+ {ts3} {vdd*bit(code2,6)} {ts3+tedge} {vdd*bit(code3,6)}
+ {ts4} {vdd*bit(code3,6)} {ts4+tedge} {vdd*bit(code4,6)}
+ {ts5} {vdd*bit(code4,6)} {ts5+tedge} {vdd*bit(code5,6)}
+ {ts6} {vdd*bit(code5,6)} {ts6+tedge} {vdd*bit(code6,6)}
+ {ts7} {vdd*bit(code6,6)} {ts7+tedge} {vdd*bit(code7,6)}
+ {ts8} {vdd*bit(code7,6)} {ts8+tedge} {vdd*bit(code8,6)})
vtest_code7 test_code7 0 pwl(0 {vdd*bit(code0,7)}
+ {ts1} {vdd*bit(code0,7)} {ts1+tedge} {vdd*bit(code1,7)}
+ {ts2} {vdd*bit(code1,7)} {ts2+tedge} {vdd*bit(code2,7)}
+ {ts3} {vdd*bit(code2,7)} {ts3+tedge} {vdd*bit(code3,7)}
+ {ts4} {vdd*bit(code3,7)} {ts4+tedge} {vdd*bit(code4,7)}
+ {ts5} {vdd*bit(code4,7)} {ts5+tedge} {vdd*bit(code5,7)}
+ {ts6} {vdd*bit(code5,7)} {ts6+tedge} {vdd*bit(code6,7)}
+ {ts7} {vdd*bit(code6,7)} {ts7+tedge} {vdd*bit(code7,7)}
+ {ts8} {vdd*bit(code7,7)} {ts8+tedge} {vdd*bit(code8,7)})
vtest_code8 test_code8 0 pwl(0 {vdd*bit(code0,8)}
+ {ts1} {vdd*bit(code0,8)} {ts1+tedge} {vdd*bit(code1,8)}
+ {ts2} {vdd*bit(code1,8)} {ts2+tedge} {vdd*bit(code2,8)}
+ {ts3} {vdd*bit(code2,8)} {ts3+tedge} {vdd*bit(code3,8)}
+ {ts4} {vdd*bit(code3,8)} {ts4+tedge} {vdd*bit(code4,8)}
+ {ts5} {vdd*bit(code4,8)} {ts5+tedge} {vdd*bit(code5,8)}
+ {ts6} {vdd*bit(code5,8)} {ts6+tedge} {vdd*bit(code6,8)}
+ {ts7} {vdd*bit(code6,8)} {ts7+tedge} {vdd*bit(code7,8)}
+ {ts8} {vdd*bit(code7,8)} {ts8+tedge} {vdd*bit(code8,8)})
vtest_code9 test_code9 0 pwl(0 {vdd*bit(code0,9)}
+ {ts1} {vdd*bit(code0,9)} {ts1+tedge} {vdd*bit(code1,9)}
+ {ts2} {vdd*bit(code1,9)} {ts2+tedge} {vdd*bit(code2,9)}
+ {ts3} {vdd*bit(code2,9)} {ts3+tedge} {vdd*bit(code3,9)}
+ {ts4} {vdd*bit(code3,9)} {ts4+tedge} {vdd*bit(code4,9)}
+ {ts5} {vdd*bit(code4,9)} {ts5+tedge} {vdd*bit(code5,9)}
+ {ts6} {vdd*bit(code5,9)} {ts6+tedge} {vdd*bit(code6,9)}
+ {ts7} {vdd*bit(code6,9)} {ts7+tedge} {vdd*bit(code7,9)}
+ {ts8} {vdd*bit(code7,9)} {ts8+tedge} {vdd*bit(code8,9)})

* CONVERTER
xadc vinp vinn vref clk rst_n en vdd 0
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid
+ test_mode test_code0 test_code1 test_code2 test_code3 test_code4 test_code5 test_code6 test_code7 test_code8 test_code9 test_decision
+ borsar
.include spice/borsar.spice
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu

* SAR REGISTER
* The register is read on the driver inputs, because VALID stays low in the first frame after a
* change of mode.
bregister register 0 v={(v(xadc.drive_hi0)>vdd/2?1:0)+(v(xadc.drive_hi1)>vdd/2?2:0)+(v(xadc.drive_hi2)>vdd/2?4:0)
+ +(v(xadc.drive_hi3)>vdd/2?8:0)+(v(xadc.drive_hi4)>vdd/2?16:0)+(v(xadc.drive_hi5)>vdd/2?32:0)
+ +(v(xadc.drive_hi6)>vdd/2?64:0)+(v(xadc.drive_hi7)>vdd/2?128:0)+(v(xadc.drive_hi8)>vdd/2?256:0)
+ +(v(xadc.drive_hi9)>vdd/2?512:0)}

.control
set num_threads=1
save v(register) v(test_decision) v(valid) v(vinp_source) v(vinn_source) v(vref_source) v(xadc.st) v(xadc.topp) v(xadc.topn) v(vdd)
let t0 = 120n
tran 0.5n 6.56u

* TIME POINTS
* The CPU budget is counted in accepted time points a frame of 800 ns.
let time_points = length(time)
let time_points_per_frame = time_points/(6.56u/800n)
echo "time_points_per_frame = $&time_points_per_frame"

* FRAME START CHECK
meas tran t_first_sample when v(xadc.st)=0.8 rise=1
if abs(t_first_sample - t0) > 5n
  echo "dac_force: the first frame started at $&t_first_sample s, not at $&t0 s"
  quit 1
end
meas tran vdd_level find v(vdd) at=10n
meas tran vref_level find v(vref_source) at=10n
let half = vdd_level/2
let lsb_level = 2*vref_level/1024

* FORCED DECISIONS
* Frames 2 and 3 must return 0 and 1 with VALID in clock 10.
let errors = 0
let frame = 2
while frame <= 3
  let t_read = t0 + frame*800n + 10.5*40n
  meas tran decision_level find v(test_decision) at=$&t_read
  meas tran valid_level find v(valid) at=$&t_read
  let decision = 0
  if decision_level > half
    let decision = 1
  end
  let expected = frame - 2
  echo "frame $&frame forced decision $&decision expected $&expected"
  if decision ne expected
    let errors = errors + 1
  end
  if valid_level < half
    echo "frame $&frame: VALID low in clock 10"
    let errors = errors + 1
  end
  let frame = frame + 1
end
echo "decision_errors = $&errors"

* FAR CODES AND RECOVERY
* The peak top plate of each far forced frame, and the error of the normal frame after it.
let frame = 4
while frame <= 6
  let t_from = t0 + frame*800n
  let t_to = t_from + 800n
  meas tran peak_p max v(xadc.topp) from=$&t_from to=$&t_to
  meas tran peak_n max v(xadc.topn) from=$&t_from to=$&t_to
  let peak = max(peak_p, peak_n)
  echo "top_plate_peak_v = $&peak"
  let next = frame + 1
  let t_read = t0 + next*800n + 19.25*40n
  meas tran register_read find v(register) at=$&t_read
  let code_value = floor(register_read + 0.5)
  let t_sample = t0 + next*800n + 8*40n
  meas tran input_p find v(vinp_source) at=$&t_sample
  meas tran input_n find v(vinn_source) at=$&t_sample
  let ideal_code = floor((input_p - input_n + vref_level)/lsb_level)
  let error = abs(code_value - ideal_code)
  echo "frame $&next after forced frame $&frame: ideal $&ideal_code code $&code_value"
  echo "after_force_error_lsb = $&error"
  let frame = frame + 2
end
.endc
.end
