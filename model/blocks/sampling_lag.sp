* SAMPLING NETWORK
* The array with its switches, drivers, top switches and comparator load tracks both inputs, each
* through its 500 ohm source, and holds the code bit_9 to bit_0 from clock 9. Each input passes
* through the differential level vd_level at the falling edge of d_st with the differential slope
* vd_slope, and holds from 110 ns, after its switches have opened. Both plates are read at 110 ns,
* 20 ns into the trial.
.param vd_level=0 vd_slope=0
.param bit_0=0 bit_1=0 bit_2=0 bit_3=0 bit_4=0 bit_5=0 bit_6=0 bit_7=0 bit_8=0 bit_9=1
.param lsb={2*vref/1024} vcm={vref/2}
.param t_sample=50n t_hold=110n

.options klu

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
xdecoupling vref 0 decoupling
vinp_src vinp_src 0 pwl(0 {vcm+(vd_level-vd_slope*t_sample)/2} {t_hold} {vcm+(vd_level+vd_slope*(t_hold-t_sample))/2})
vinn_src vinn_src 0 pwl(0 {vcm-(vd_level-vd_slope*t_sample)/2} {t_hold} {vcm-(vd_level+vd_slope*(t_hold-t_sample))/2})
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* CONTROL INPUTS
* Tracking starts from the operating point with every sampling switch on, and the ramp's lag
* settles within 50 ns, about ten time constants of a source and its array.
vd_st d_st 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vd_sin d_sin 0 pwl(0 {vdd} 70n {vdd} 70.1n 0)
vd_conv d_conv 0 pwl(0 0 90n 0 90.1n {vdd})
vd_latch d_latch 0 0
vd_hi0 d_hi0 0 pwl(0 0 90n 0 90.1n {vdd*bit_0})
vd_hi1 d_hi1 0 pwl(0 0 90n 0 90.1n {vdd*bit_1})
vd_hi2 d_hi2 0 pwl(0 0 90n 0 90.1n {vdd*bit_2})
vd_hi3 d_hi3 0 pwl(0 0 90n 0 90.1n {vdd*bit_3})
vd_hi4 d_hi4 0 pwl(0 0 90n 0 90.1n {vdd*bit_4})
vd_hi5 d_hi5 0 pwl(0 0 90n 0 90.1n {vdd*bit_5})
vd_hi6 d_hi6 0 pwl(0 0 90n 0 90.1n {vdd*bit_6})
vd_hi7 d_hi7 0 pwl(0 0 90n 0 90.1n {vdd*bit_7})
vd_hi8 d_hi8 0 pwl(0 0 90n 0 90.1n {vdd*bit_8})
vd_hi9 d_hi9 0 pwl(0 0 90n 0 90.1n {vdd*bit_9})
vd_lo0 d_lo0 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_0)})
vd_lo1 d_lo1 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_1)})
vd_lo2 d_lo2 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_2)})
vd_lo3 d_lo3 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_3)})
vd_lo4 d_lo4 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_4)})
vd_lo5 d_lo5 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_5)})
vd_lo6 d_lo6 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_6)})
vd_lo7 d_lo7 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_7)})
vd_lo8 d_lo8 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_8)})
vd_lo9 d_lo9 0 pwl(0 0 90n 0 90.1n {vdd*(1-bit_9)})

* ARRAY, SWITCHES AND DRIVERS
xdriver vdd 0 d_st d_sin d_conv d_latch vdd vdd vdd
+ d_hi0 d_hi1 d_hi2 d_hi3 d_hi4 d_hi5 d_hi6 d_hi7 d_hi8 d_hi9
+ d_lo0 d_lo1 d_lo2 d_lo3 d_lo4 d_lo5 d_lo6 d_lo7 d_lo8 d_lo9
+ st stb sin sinb conv convb lclk amp track bias_en
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ driver
xcdac vinp vinn topp topn vref 0 sin sinb conv convb
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ cdac
xtop topp topn vref vdd 0 st stb top_switch

* COMPARATOR LOAD
* The latch is held in reset, so the preamp outputs see its input gates only.
xpre topn topp outp outn nbias amp track vdd 0 preamp
xbias vref 0 nbias bias_en bias
xlatch outp outn 0 decision decision_b vdd 0 latch
xwires_comparator outp outn nbias decision 0 wires_comparator
xwires_drivers st stb sin sinb conv convb lclk amp track bias_en
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ 0 wires_drivers

* The runs, a ramp each way at each level and two held levels, are typed out by model/tracking.py.
