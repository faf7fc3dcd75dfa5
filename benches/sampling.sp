borsar sampling: full-scale steps onto the weak point of the input TG

.include spice/wires.inc

.options klu

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 10
xdecoupling vref 0 decoupling
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* INPUTS
* One frame is 800 ns. The frames hold the centres of codes 37, 690, 690, 988, 330, 330,
* so frames 2 and 5 follow a full-scale step and frames 3 and 6 are the settled references.
vinp_src vinp_src 0 pwl(0 0.0439453 799n 0.0439453 800n 0.8091797 2399n 0.8091797 2400n 1.1583984 3199n 1.1583984 3200n 0.3873047)
vinn_src vinn_src 0 pwl(0 1.1560547 799n 1.1560547 800n 0.3908203 2399n 0.3908203 2400n 0.0416016 3199n 0.0416016 3200n 0.8126953)

* FRAME TIMING
vd_st d_st 0 pulse({vdd} 0 320n 100p 100p 479.8n 800n)
vd_sin d_sin 0 pulse({vdd} 0 340n 100p 100p 459.8n 800n)
vd_conv d_conv 0 pulse(0 {vdd} 360n 100p 100p 419.8n 800n)
vd_latch d_latch 0 0

* CODES
* Clock 9 holds the MSB trial (512) and clocks 10 to 19 the frame's own code, which sets
* the bottom plates that the next frame's tracking starts from.
vd_hi9 d_hi9 0 pwl(0 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 1160n 0 1160.1n {vdd} 1580n {vdd} 1580.1n 0 1960n 0 1960.1n {vdd} 2380n {vdd} 2380.1n 0 2760n 0 2760.1n {vdd} 3180n {vdd} 3180.1n 0 3560n 0 3560.1n {vdd} 3600n {vdd} 3600.1n 0 4360n 0 4360.1n {vdd} 4400n {vdd} 4400.1n 0)
vd_lo9 d_lo9 0 pwl(0 0 400n 0 400.1n {vdd} 780n {vdd} 780.1n 0 3600n 0 3600.1n {vdd} 3980n {vdd} 3980.1n 0 4400n 0 4400.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_hi8 d_hi8 0 pwl(0 0 2800n 0 2800.1n {vdd} 3180n {vdd} 3180.1n 0 3600n 0 3600.1n {vdd} 3980n {vdd} 3980.1n 0 4400n 0 4400.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_lo8 d_lo8 0 pwl(0 0 360n 0 360.1n {vdd} 780n {vdd} 780.1n 0 1160n 0 1160.1n {vdd} 1580n {vdd} 1580.1n 0 1960n 0 1960.1n {vdd} 2380n {vdd} 2380.1n 0 2760n 0 2760.1n {vdd} 2800n {vdd} 2800.1n 0 3560n 0 3560.1n {vdd} 3600n {vdd} 3600.1n 0 4360n 0 4360.1n {vdd} 4400n {vdd} 4400.1n 0)
vd_hi7 d_hi7 0 pwl(0 0 1200n 0 1200.1n {vdd} 1580n {vdd} 1580.1n 0 2000n 0 2000.1n {vdd} 2380n {vdd} 2380.1n 0 2800n 0 2800.1n {vdd} 3180n {vdd} 3180.1n 0)
vd_lo7 d_lo7 0 pwl(0 0 360n 0 360.1n {vdd} 780n {vdd} 780.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 1960n 0 1960.1n {vdd} 2000n {vdd} 2000.1n 0 2760n 0 2760.1n {vdd} 2800n {vdd} 2800.1n 0 3560n 0 3560.1n {vdd} 3980n {vdd} 3980.1n 0 4360n 0 4360.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_hi6 d_hi6 0 pwl(0 0 2800n 0 2800.1n {vdd} 3180n {vdd} 3180.1n 0 3600n 0 3600.1n {vdd} 3980n {vdd} 3980.1n 0 4400n 0 4400.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_lo6 d_lo6 0 pwl(0 0 360n 0 360.1n {vdd} 780n {vdd} 780.1n 0 1160n 0 1160.1n {vdd} 1580n {vdd} 1580.1n 0 1960n 0 1960.1n {vdd} 2380n {vdd} 2380.1n 0 2760n 0 2760.1n {vdd} 2800n {vdd} 2800.1n 0 3560n 0 3560.1n {vdd} 3600n {vdd} 3600.1n 0 4360n 0 4360.1n {vdd} 4400n {vdd} 4400.1n 0)
vd_hi5 d_hi5 0 pwl(0 0 400n 0 400.1n {vdd} 780n {vdd} 780.1n 0 1200n 0 1200.1n {vdd} 1580n {vdd} 1580.1n 0 2000n 0 2000.1n {vdd} 2380n {vdd} 2380.1n 0)
vd_lo5 d_lo5 0 pwl(0 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 1960n 0 1960.1n {vdd} 2000n {vdd} 2000.1n 0 2760n 0 2760.1n {vdd} 3180n {vdd} 3180.1n 0 3560n 0 3560.1n {vdd} 3980n {vdd} 3980.1n 0 4360n 0 4360.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_hi4 d_hi4 0 pwl(0 0 1200n 0 1200.1n {vdd} 1580n {vdd} 1580.1n 0 2000n 0 2000.1n {vdd} 2380n {vdd} 2380.1n 0 2800n 0 2800.1n {vdd} 3180n {vdd} 3180.1n 0)
vd_lo4 d_lo4 0 pwl(0 0 360n 0 360.1n {vdd} 780n {vdd} 780.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 1960n 0 1960.1n {vdd} 2000n {vdd} 2000.1n 0 2760n 0 2760.1n {vdd} 2800n {vdd} 2800.1n 0 3560n 0 3560.1n {vdd} 3980n {vdd} 3980.1n 0 4360n 0 4360.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_hi3 d_hi3 0 pwl(0 0 2800n 0 2800.1n {vdd} 3180n {vdd} 3180.1n 0 3600n 0 3600.1n {vdd} 3980n {vdd} 3980.1n 0 4400n 0 4400.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_lo3 d_lo3 0 pwl(0 0 360n 0 360.1n {vdd} 780n {vdd} 780.1n 0 1160n 0 1160.1n {vdd} 1580n {vdd} 1580.1n 0 1960n 0 1960.1n {vdd} 2380n {vdd} 2380.1n 0 2760n 0 2760.1n {vdd} 2800n {vdd} 2800.1n 0 3560n 0 3560.1n {vdd} 3600n {vdd} 3600.1n 0 4360n 0 4360.1n {vdd} 4400n {vdd} 4400.1n 0)
vd_hi2 d_hi2 0 pwl(0 0 400n 0 400.1n {vdd} 780n {vdd} 780.1n 0 2800n 0 2800.1n {vdd} 3180n {vdd} 3180.1n 0)
vd_lo2 d_lo2 0 pwl(0 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 1160n 0 1160.1n {vdd} 1580n {vdd} 1580.1n 0 1960n 0 1960.1n {vdd} 2380n {vdd} 2380.1n 0 2760n 0 2760.1n {vdd} 2800n {vdd} 2800.1n 0 3560n 0 3560.1n {vdd} 3980n {vdd} 3980.1n 0 4360n 0 4360.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_hi1 d_hi1 0 pwl(0 0 1200n 0 1200.1n {vdd} 1580n {vdd} 1580.1n 0 2000n 0 2000.1n {vdd} 2380n {vdd} 2380.1n 0 3600n 0 3600.1n {vdd} 3980n {vdd} 3980.1n 0 4400n 0 4400.1n {vdd} 4780n {vdd} 4780.1n 0)
vd_lo1 d_lo1 0 pwl(0 0 360n 0 360.1n {vdd} 780n {vdd} 780.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd} 1200.1n 0 1960n 0 1960.1n {vdd} 2000n {vdd} 2000.1n 0 2760n 0 2760.1n {vdd} 3180n {vdd} 3180.1n 0 3560n 0 3560.1n {vdd} 3600n {vdd} 3600.1n 0 4360n 0 4360.1n {vdd} 4400n {vdd} 4400.1n 0)
vd_hi0 d_hi0 0 pwl(0 0 400n 0 400.1n {vdd} 780n {vdd} 780.1n 0)
vd_lo0 d_lo0 0 pwl(0 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 1160n 0 1160.1n {vdd} 1580n {vdd} 1580.1n 0 1960n 0 1960.1n {vdd} 2380n {vdd} 2380.1n 0 2760n 0 2760.1n {vdd} 3180n {vdd} 3180.1n 0 3560n 0 3560.1n {vdd} 3980n {vdd} 3980.1n 0 4360n 0 4360.1n {vdd} 4780n {vdd} 4780.1n 0)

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
tran 0.1n 4800n
let vdiff = v(topn) - v(topp)

* top-plate LSB from the two settled frames at the MSB trial, 360 codes apart
meas tran trial_690 find vdiff at=1979n
meas tran trial_330 find vdiff at=4379n
let lsb_top = (trial_690 - trial_330) / 360

* step 37 to 690 (frame 2) against the settled frame 3
meas tran hold_step_a find vdiff at=1159n
meas tran hold_ref_a find vdiff at=1959n
meas tran trial_step_a find vdiff at=1179n
meas tran early_step_a find vdiff at=820n
meas tran early_ref_a find vdiff at=1620n
meas tran late_step_a find vdiff at=860n
meas tran late_ref_a find vdiff at=1660n

* step 988 to 330 (frame 5) against the settled frame 6
meas tran hold_step_b find vdiff at=3559n
meas tran hold_ref_b find vdiff at=4359n
meas tran trial_step_b find vdiff at=3579n
meas tran early_step_b find vdiff at=3220n
meas tran early_ref_b find vdiff at=4020n
meas tran late_step_b find vdiff at=3260n
meas tran late_ref_b find vdiff at=4060n

if lsb_top > 0
  let residual_hold_a = abs(hold_step_a - hold_ref_a) / lsb_top
  let residual_trial_a = abs(trial_step_a - trial_690) / lsb_top
  let residual_hold_b = abs(hold_step_b - hold_ref_b) / lsb_top
  let residual_trial_b = abs(trial_step_b - trial_330) / lsb_top
else
  let residual_hold_a = 1e3
  let residual_trial_a = 1e3
  let residual_hold_b = 1e3
  let residual_trial_b = 1e3
end
let ratio_a = abs((early_step_a - early_ref_a) / (late_step_a - late_ref_a))
let ratio_b = abs((early_step_b - early_ref_b) / (late_step_b - late_ref_b))
if ratio_a > 1
  let tau_a = 40 / ln(ratio_a)
else
  let tau_a = 1e3
end
if ratio_b > 1
  let tau_b = 40 / ln(ratio_b)
else
  let tau_b = 1e3
end
let lsb_top_uv = lsb_top * 1e6

echo "residual_lsb = $&residual_hold_a"
echo "residual_lsb = $&residual_trial_a"
echo "residual_lsb = $&residual_hold_b"
echo "residual_lsb = $&residual_trial_b"
echo "tau_ns = $&tau_a"
echo "tau_ns = $&tau_b"
echo "top-plate LSB in uV: $&lsb_top_uv"
.endc
.end
