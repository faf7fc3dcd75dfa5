* FRAME TIMING
* The first frame after reset starts at the third rising clock edge after
* RST_N is released.
.param tclk=40n tframe=800n tstart=120n tedge=1n
.param lsb={2*vref/1024} vcm={vref/2}

* REFERENCE
vvref vref_source 0 {vref}
rvref vref_source vref 10

* CLOCK AND RESET
vclk clk 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_n 0 pwl(0 0 10n 0 {10n+tedge} {vdd})

* ENABLE
* EN is high from the start. A deck that wakes the converter sets enable_time after
* including this file, and EN rises then. It may also drop EN again from standby_time
* to standby_end.
.param enable_time=0 standby_time={enable_time + 1} standby_end={enable_time + 2}
.param enable_start={enable_time > 0 ? 0 : vdd}
.param enable_rise={max(enable_time, tedge)}
ven en 0 pwl(0 {enable_start} {enable_rise} {enable_start} {enable_rise + tedge} {vdd}
+ {standby_time} {vdd} {standby_time + tedge} 0 {standby_end} 0 {standby_end + tedge} {vdd})

* INPUT SOURCE IMPEDANCE
rinp vinp_source vinp 500
rinn vinn_source vinn 500

* The SR latch is bistable in reset, so the operating point is given a state.
.ic v(xadc.xlatch.hold)=0 v(xadc.xlatch.holdb)={vdd}

* CODE READOUT
* The code node belongs to the testbench and weighs the DATA pins.
bcode code 0 v={(v(data0)>vdd/2?1:0)+(v(data1)>vdd/2?2:0)+(v(data2)>vdd/2?4:0)
+ +(v(data3)>vdd/2?8:0)+(v(data4)>vdd/2?16:0)+(v(data5)>vdd/2?32:0)
+ +(v(data6)>vdd/2?64:0)+(v(data7)>vdd/2?128:0)+(v(data8)>vdd/2?256:0)
+ +(v(data9)>vdd/2?512:0)}
