* CONTROL AS KIT CELLS
* The synthesised control alone, with the clock and reset of the converter
* bench and the latch decisions that the converter made, into the driver's
* inputs, its real load. The decision source switches 3 ns after each falling
* edge, when the latch has resolved, through the latch output's resistance.
.param tclk=40n tedge=1n
vvdd vdd 0 {vdd}
vvdd_control vdd vdd_control 0
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_n 0 pwl(0 0 10n 0 {10n+tedge} {vdd})
rdecision decision_source decision 2k $ output inverter of the latch, about 2 kohm
cwire_decision decision 0 10f $ estimate: 60 um of Metal2 from the latch to the control

xcontrol clk rst_n decision 0 0 0 0 0 0 0 0 0 0 0
+ drive_st drive_sin drive_conv drive_latch
+ drive_hi0 drive_hi1 drive_hi2 drive_hi3 drive_hi4 drive_hi5 drive_hi6 drive_hi7 drive_hi8 drive_hi9
+ drive_lo0 drive_lo1 drive_lo2 drive_lo3 drive_lo4 drive_lo5 drive_lo6 drive_lo7 drive_lo8 drive_lo9
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid test_decision
+ vdd_control 0 control

* LOADS
xdriver vdd 0 drive_st drive_sin drive_conv drive_latch
+ drive_hi0 drive_hi1 drive_hi2 drive_hi3 drive_hi4 drive_hi5 drive_hi6 drive_hi7 drive_hi8 drive_hi9
+ drive_lo0 drive_lo1 drive_lo2 drive_lo3 drive_lo4 drive_lo5 drive_lo6 drive_lo7 drive_lo8 drive_lo9
+ st stb sin sinb conv convb lclk
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ driver
cdata0 data0 0 20f $ estimate: pin route to the chip's logic
cdata1 data1 0 20f $ estimate: pin route to the chip's logic
cdata2 data2 0 20f $ estimate: pin route to the chip's logic
cdata3 data3 0 20f $ estimate: pin route to the chip's logic
cdata4 data4 0 20f $ estimate: pin route to the chip's logic
cdata5 data5 0 20f $ estimate: pin route to the chip's logic
cdata6 data6 0 20f $ estimate: pin route to the chip's logic
cdata7 data7 0 20f $ estimate: pin route to the chip's logic
cdata8 data8 0 20f $ estimate: pin route to the chip's logic
cdata9 data9 0 20f $ estimate: pin route to the chip's logic
cvalid valid 0 20f $ estimate: pin route to the chip's logic
ctest_decision test_decision 0 20f $ estimate: pin route to the chip's logic

* CODE READOUT
bcode code 0 v={(v(data0)>vdd/2?1:0)+(v(data1)>vdd/2?2:0)+(v(data2)>vdd/2?4:0)
+ +(v(data3)>vdd/2?8:0)+(v(data4)>vdd/2?16:0)+(v(data5)>vdd/2?32:0)
+ +(v(data6)>vdd/2?64:0)+(v(data7)>vdd/2?128:0)+(v(data8)>vdd/2?256:0)
+ +(v(data9)>vdd/2?512:0)}

.options method=gear

.control
set num_threads=1
save i(vvdd_control) i(vclk) v(code)
let t0 = 120n
tran 0.5n 7.36u

* WHOLE FRAMES AFTER THE RESET FRAME
let t_from = t0 + 800n
let t_to = t0 + 9*800n
meas tran charge_control integ i(vvdd_control) from=$&t_from to=$&t_to
let control_ua = charge_control/(t_to - t_from)*1e6
echo "measured control_ua $&control_ua"

* CLOCK PIN CHARGE
* A clock buffer on VDD would charge the flops' clock pins once the control is
* placed, so that charge is counted as supply current.
let clock_draw = -i(vclk)*(-i(vclk) gt 0)
meas tran charge_clock integ clock_draw from=$&t_from to=$&t_to
let clock_ua = charge_clock/(t_to - t_from)*1e6
echo "measured clock_ua $&clock_ua"

let frame = 1
while frame <= 8
  let t_read = t0 + frame*800n + 19.5*40n
  meas tran code_read find v(code) at=$&t_read
  let code_value = floor(code_read + 0.5)
  echo "code $&frame $&code_value"
  let frame = frame + 1
end
.endc
