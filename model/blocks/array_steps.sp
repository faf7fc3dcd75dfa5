* ARRAY CARRIES
* The array with its switches, drivers, top switches and comparator load samples vd_sample, then
* holds the code below a carry (bits below_k) from clock 9 and the code above it (bits above_k)
* from clock 10, each read 20 ns into its clock, when the latch would fire. The input sits on the
* carry, so the plates stay near balance, where the preamp's gate capacitance holds the charge it
* had at sampling and the decisions are made. Driver inputs switch in 0.1 ns, as the control's
* bridges do. The MSB run goes on to 230 ns, and moves charge_amps for 10 ns from TOPP to TOPN.
.param vd_sample=0
.param below_0=0 above_0=0
.param below_1=0 above_1=0
.param below_2=0 above_2=0
.param below_3=0 above_3=0
.param below_4=0 above_4=0
.param below_5=0 above_5=0
.param below_6=0 above_6=0
.param below_7=0 above_7=0
.param below_8=0 above_8=0
.param below_9=0 above_9=0
.param charge_amps=0
.param lsb={2*vref/1024} vcm={vref/2}

.options klu

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
xdecoupling vref 0 decoupling
vinp_src vinp_src 0 {vcm+vd_sample/2}
vinn_src vinn_src 0 {vcm-vd_sample/2}
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* CONTROL INPUTS
* Tracking starts from the operating point with every sampling switch on.
vd_st d_st 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
vd_sin d_sin 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vd_conv d_conv 0 pwl(0 0 120n 0 120.1n {vdd})
vd_latch d_latch 0 0
vd_hi9 d_hi9 0 pwl(0 0 120n 0 120.1n {vdd*below_9} 160n {vdd*below_9} 160.1n {vdd*above_9})
vd_hi8 d_hi8 0 pwl(0 0 120n 0 120.1n {vdd*below_8} 160n {vdd*below_8} 160.1n {vdd*above_8})
vd_hi7 d_hi7 0 pwl(0 0 120n 0 120.1n {vdd*below_7} 160n {vdd*below_7} 160.1n {vdd*above_7})
vd_hi6 d_hi6 0 pwl(0 0 120n 0 120.1n {vdd*below_6} 160n {vdd*below_6} 160.1n {vdd*above_6})
vd_hi5 d_hi5 0 pwl(0 0 120n 0 120.1n {vdd*below_5} 160n {vdd*below_5} 160.1n {vdd*above_5})
vd_hi4 d_hi4 0 pwl(0 0 120n 0 120.1n {vdd*below_4} 160n {vdd*below_4} 160.1n {vdd*above_4})
vd_hi3 d_hi3 0 pwl(0 0 120n 0 120.1n {vdd*below_3} 160n {vdd*below_3} 160.1n {vdd*above_3})
vd_hi2 d_hi2 0 pwl(0 0 120n 0 120.1n {vdd*below_2} 160n {vdd*below_2} 160.1n {vdd*above_2})
vd_hi1 d_hi1 0 pwl(0 0 120n 0 120.1n {vdd*below_1} 160n {vdd*below_1} 160.1n {vdd*above_1})
vd_hi0 d_hi0 0 pwl(0 0 120n 0 120.1n {vdd*below_0} 160n {vdd*below_0} 160.1n {vdd*above_0})
vd_lo9 d_lo9 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_9)} 160n {vdd*(1-below_9)} 160.1n {vdd*(1-above_9)})
vd_lo8 d_lo8 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_8)} 160n {vdd*(1-below_8)} 160.1n {vdd*(1-above_8)})
vd_lo7 d_lo7 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_7)} 160n {vdd*(1-below_7)} 160.1n {vdd*(1-above_7)})
vd_lo6 d_lo6 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_6)} 160n {vdd*(1-below_6)} 160.1n {vdd*(1-above_6)})
vd_lo5 d_lo5 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_5)} 160n {vdd*(1-below_5)} 160.1n {vdd*(1-above_5)})
vd_lo4 d_lo4 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_4)} 160n {vdd*(1-below_4)} 160.1n {vdd*(1-above_4)})
vd_lo3 d_lo3 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_3)} 160n {vdd*(1-below_3)} 160.1n {vdd*(1-above_3)})
vd_lo2 d_lo2 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_2)} 160n {vdd*(1-below_2)} 160.1n {vdd*(1-above_2)})
vd_lo1 d_lo1 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_1)} 160n {vdd*(1-below_1)} 160.1n {vdd*(1-above_1)})
vd_lo0 d_lo0 0 pwl(0 0 120n 0 120.1n {vdd*(1-below_0)} 160n {vdd*(1-below_0)} 160.1n {vdd*(1-above_0)})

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

* TOP-PLATE CHARGE
icharge_p topp 0 pwl(0 0 190n 0 191n {charge_amps} 200n {charge_amps} 201n 0)
icharge_n 0 topn pwl(0 0 190n 0 191n {charge_amps} 200n {charge_amps} 201n 0)

* The runs, one for each carry, are typed out by model/parameters.py.
