.include spice/wires.inc
.options klu

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
xdecoupling vref 0 decoupling
vinp_src vinp_src 0 0.6
vinn_src vinn_src 0 0.6
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* CONTROL INPUTS
* Tracking starts from the operating point with every sampling switch on, so the
* zero input is settled and the frame is cut to two clocks before the sampling instant.
vd_st d_st 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
vd_sin d_sin 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vd_conv d_conv 0 pwl(0 0 120n 0 120.1n {vdd})
vd_latch d_latch 0 0
* codes 0, 511, 512, 1023 for two clocks each from 120 ns
vd_hi9 d_hi9 0 pwl(0 0 280n 0 280.1n {vdd})
vd_lo9 d_lo9 0 pwl(0 0 120n 0 120.1n {vdd} 280n {vdd} 280.1n 0)
vd_hi d_hi 0 pwl(0 0 200n 0 200.1n {vdd} 280n {vdd} 280.1n 0 360n 0 360.1n {vdd})
vd_lo d_lo 0 pwl(0 0 120n 0 120.1n {vdd} 200n {vdd} 200.1n 0 280n 0 280.1n {vdd} 360n {vdd} 360.1n 0)

* ARRAY, SWITCHES AND DRIVERS
xdriver vdd 0 d_st d_sin d_conv d_latch vdd vdd vdd
+ d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi9
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo9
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
xpre topn topp outp outn nbias amp track vdd 0 preamp
xbias vref 0 nbias bias_en bias
* The latch is held in reset, as it is outside clocks 9 to 18.
xlatch outp outn 0 decision decision_b vdd 0 latch
xwires_comparator outp outn nbias decision 0 wires_comparator
xwires_drivers st stb sin sinb conv convb lclk amp track bias_en
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ 0 wires_drivers

.control
set num_threads=1
save v(topp) v(topn)
tran 0.1n 440n
let vdiff = v(topn) - v(topp)

meas tran vdiff_code0 find vdiff at=198n
meas tran vdiff_code511 find vdiff at=278n
meas tran vdiff_code512 find vdiff at=358n
meas tran vdiff_code1023 find vdiff at=438n

let lsb_avg = (vdiff_code0 - vdiff_code1023) / 1023
if lsb_avg > 0
  let dnl = abs((vdiff_code511 - vdiff_code512) / lsb_avg - 1)
else
  let dnl = 1e3
end
echo "dnl_msb_lsb = $&dnl"
.endc
