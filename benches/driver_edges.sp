borsar driver on the drawn array: rise and fall of every output into its switch gates

* NEXT STAGES
* Only driver and cdac are cells of this configuration, so the top-plate switches come in as schematic.
.include spice/top_switch.spice
.include spice/wires.inc

* SUPPLIES AND SOURCES
vdd vdd 0 {vdd}
vref vref 0 {vref}
vinp_src vinp_src 0 0.6
vinn_src vinn_src 0 0.6
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* CONTROL INPUTS
* Edges of 0.1 ns, as the control's bridges switch. The reference switches are cycled with the
* top plates held at VREF, first LO then HI on every bit, and the sampling phases last.
vd_sin d_sin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 120n 0 120.1n {vdd})
vd_conv d_conv 0 pwl(0 0 20n 0 20.1n {vdd} 90n {vdd} 90.1n 0)
vd_lo d_lo 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0)
vd_hi d_hi 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vd_st d_st 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd})
vd_latch d_latch 0 pwl(0 0 15n 0 15.1n {vdd} 45n {vdd} 45.1n 0)
vd_amp d_amp 0 pwl(0 0 25n 0 25.1n {vdd} 55n {vdd} 55.1n 0)
vd_track d_track 0 pwl(0 0 35n 0 35.1n {vdd} 65n {vdd} 65.1n 0)
vd_en d_en 0 pwl(0 0 45n 0 45.1n {vdd} 75n {vdd} 75.1n 0)

* DRIVER, ARRAY AND TOP-PLATE SWITCHES
xdriver vdd 0 d_st d_sin d_conv d_latch d_amp d_track d_en
+ d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi
+ d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo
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
xwires_drivers st stb sin sinb conv convb lclk amp track bias_en
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ 0 wires_drivers

* LATCH CLOCK LOAD
* The clocked devices of spice/latch.spice, with drains on their sources
xlatch_tail 0 lclk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlatch_rlp vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_rln vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_rdp vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_rdn vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_ck1n 0 lclk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlatch_ck1p vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* PREAMPLIFIER AND BIAS SWITCH LOADS
* xamp and xtrack of spice/preamp.spice, xenable of spice/bias.spice
xpre_amp 0 amp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xpre_track 0 track 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_enable 0 bias_en 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vdd) v(st) v(stb) v(sin) v(sinb) v(conv) v(convb) v(lclk) v(amp) v(track) v(bias_en)
+ v(hi0) v(hi1) v(hi2) v(hi3) v(hi4) v(hi5) v(hi6) v(hi7) v(hi8) v(hi9)
+ v(hib0) v(hib1) v(hib2) v(hib3) v(hib4) v(hib5) v(hib6) v(hib7) v(hib8) v(hib9)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8) v(lo9)
+ v(lob0) v(lob1) v(lob2) v(lob3) v(lob4) v(lob5) v(lob6) v(lob7) v(lob8) v(lob9)
tran 0.05n 125n

meas tran supply find v(vdd) at=1n
let low = 0.1 * supply
let high = 0.9 * supply

* EDGES
* Every output makes one rising and one falling edge. A failed measure keeps its old value, so
* each is preset to 1 s and a missed edge fails the row.
foreach out st stb sin sinb conv convb lclk amp track bias_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
  let rise_time = 1
  let fall_time = 1
  meas tran rise_time trig v($out) val=$&low rise=1 targ v($out) val=$&high rise=1
  meas tran fall_time trig v($out) val=$&high fall=1 targ v($out) val=$&low fall=1
  let rise_ns = rise_time * 1e9
  let fall_ns = fall_time * 1e9
  echo "edge_ns = $&rise_ns"
  echo "edge_ns = $&fall_ns"
  echo "$out rises in $&rise_ns ns and falls in $&fall_ns ns"
end
.endc
.end
