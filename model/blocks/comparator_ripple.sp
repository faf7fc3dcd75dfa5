* COMPARATOR THRESHOLD AND RIPPLE
* Preamp, latch, bias and decoupling, with each top plate 1 kohm from its source onto 5.6 pF of
* MIM. The latch fires every 40 ns. For the threshold the input ramps by 1/80 LSB a clock, so the
* decision flips once on each ramp. For the ripple the ramp is off, and each of the four firings
* of a ripple period sees its own plate level (level_0 to level_3), which changes 5 ns after the
* firing before it.
.param lsb={2*vref/1024}
.param span=1
.param ramp_time=6.4u
.param direction=1
.param vsupply={vdd}
.param ripple=0
.param ripple_origin=0
.param level_0=0 level_1=0 level_2=0 level_3=0

* SUPPLIES
vdd vdd 0 pulse({vsupply-ripple} {vsupply+ripple} {ripple_origin} 1n 1n 79n 160n)
vref_source vref_ext 0 {vref}
rvref vref_ext vref 10
xdecoupling vref 0 decoupling
xbias vref 0 nbias vdd bias

* TOP PLATES
vramp_n ramp_n 0 dc {vref} pwl(0 {vref - direction*span*lsb/2} {ramp_time} {vref + direction*span*lsb/2}) ac 0.5
vramp_p ramp_p 0 dc {vref} pwl(0 {vref + direction*span*lsb/2} {ramp_time} {vref - direction*span*lsb/2}) ac 0.5 180
vlevel_n level_n ramp_n dc 0 pwl(0 {level_0/2} 25n {level_0/2} 25.5n {level_1/2} 65n {level_1/2}
+ 65.5n {level_2/2} 105n {level_2/2} 105.5n {level_3/2} 145n {level_3/2} 145.5n {level_0/2} 160n {level_0/2} r=0)
vlevel_p ramp_p level_p dc 0 pwl(0 {level_0/2} 25n {level_0/2} 25.5n {level_1/2} 65n {level_1/2}
+ 65.5n {level_2/2} 105n {level_2/2} 105.5n {level_3/2} 145n {level_3/2} 145.5n {level_0/2} 160n {level_0/2} r=0)
rsource_n level_n topn 1k
rsource_p level_p topp 1k
xplate_n topn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
xplate_p topp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8

* LATCH CLOCK
* Evaluates in the low half of the 40 ns system clock, firing at 20 ns, 60 ns and so on.
vclk clk 0 pulse(0 {vdd} 19.75n 0.5n 0.5n 19.5n 40n)

* COMPARATOR
xpre topn topp pre_p pre_n nbias vdd vdd vdd 0 preamp
xlat pre_p pre_n clk decision decision_b vdd 0 latch
xwires_comparator pre_p pre_n nbias decision 0 wires_comparator

.ic v(xlat.hold)=0 v(xlat.holdb)={vdd}

* The runs, and the .noise estimate at the end, are typed out by model/parameters.py, which
* knows the corner's supply.
