borsar comparator: offset, gain, bandwidth, regeneration and current of preamp and latch

* Near the threshold the decision turns on a fraction of a millivolt at the latch, so the
* default reltol of 1e-3 lets it chatter between neighbouring steps of the ramp at ff_hot.
.option reltol=1e-4

.param lsb = 2.34375m
.param span = 3
.param ramp_time = 4.8u
.param ramp_on = 1
.param step_on = 0
.param trim = 0
.include spice/wires.inc

* SUPPLIES
vdd vdd 0 {vdd}
vref_source vref_ext 0 {vref}
rvref vref_ext vref 10
xdecoupling vref 0 decoupling
xbias vref 0 nbias vdd bias

* TOP PLATES
* Each plate is 1 kohm from its source onto 5.6 pF of MIM, the array's own size at tt.
* The ramp runs from -span to +span LSB and back, and the steps sit around the trim point.
vramp_n ramp_n 0 dc {vref} pwl(0 {vref - ramp_on*span*lsb/2} {ramp_time} {vref + ramp_on*span*lsb/2} {2*ramp_time} {vref - ramp_on*span*lsb/2}) ac 0.5
vramp_p ramp_p 0 dc {vref} pwl(0 {vref + ramp_on*span*lsb/2} {ramp_time} {vref - ramp_on*span*lsb/2} {2*ramp_time} {vref + ramp_on*span*lsb/2}) ac 0.5 180
vstep_n source_n ramp_n pwl(0 {step_on*(trim - 0.1)*lsb/2} 41n {step_on*(trim - 0.1)*lsb/2} 42n {step_on*(trim + 0.1)*lsb/2} 81n {step_on*(trim + 0.1)*lsb/2} 82n {step_on*(trim - 0.1)*lsb/2})
vstep_p source_p ramp_p pwl(0 {-step_on*(trim - 0.1)*lsb/2} 41n {-step_on*(trim - 0.1)*lsb/2} 42n {-step_on*(trim + 0.1)*lsb/2} 81n {-step_on*(trim + 0.1)*lsb/2} 82n {-step_on*(trim - 0.1)*lsb/2})
rsource_n source_n topn 1k
rsource_p source_p topp 1k
xplate_n topn 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8
xplate_p topp 0 sky130_fd_pr__cap_mim_m3_1 w=52.8 l=52.8

* LATCH CLOCK
* Evaluate in the low half of the 40 ns system clock, edges at 20 ns and 40 ns.
vclk clk 0 pulse(0 {vdd} 19.75n 0.5n 0.5n 19.5n 40n)

* COMPARATOR
xpre topn topp pre_p pre_n nbias vdd vdd vdd 0 preamp
xlat pre_p pre_n clk decision decision_b vdd 0 latch
xwires_comparator pre_p pre_n nbias decision 0 wires_comparator

.ic v(xlat.hold)=0 v(xlat.holdb)={vdd}

.control
set num_threads=1
let lsb_v = 2.34375m
save v(vdd) v(decision) v(decision_b) v(topn) v(topp) v(pre_p) v(pre_n) v(xpre.tail) v(clk) vdd#branch vref_source#branch vclk#branch
save v(xlat.lpi) v(xlat.lni)

* OFFSET RAMP
* The decision is read 2 ns before each reset, so a glitch near metastability can't count as a flip.
* The threshold is the mean of the midpoints at the flips up and down (240 comparisons, 0.05 LSB apart).
* The records are read on a 0.2 ns grid, and the largest step is 1 ns, with ngspice's error control
* refining the clock edges: against a 0.2 ns largest step, three tt samples read the same offsets
* within 1e-5 LSB and the same regeneration times, with 30 % less CPU.
tran 0.2n 9.6u 0 1n
meas tran i_vdd_avg avg vdd#branch from=0 to=9.6u
meas tran i_vref_avg avg vref_source#branch from=0 to=9.6u
meas tran q_clk integ vclk#branch from=59.5n to=62n
let comparator = -i_vdd_avg*1e6
let bias_current = -i_vref_avg*1e6
let clock_cap = -q_clk/v(vdd)[0]*1e15
let half = v(vdd)[0]/2
set supply_half = "$&half"
echo "comparator_ua = $&comparator"
echo "bias_ua = $&bias_current"
echo "clock_ff = $&clock_cap"

* KICKBACK
* Largest rise of either preamp output above the output common mode that it settles to in reset.
meas tran peak_pre_p max v(pre_p) from=40n to=9.6u
meas tran peak_pre_n max v(pre_n) from=40n to=9.6u
meas tran settled_p find v(pre_p) at=59.5n
meas tran settled_n find v(pre_n) at=59.5n
let kick = (max(peak_pre_p, peak_pre_n) - (settled_p + settled_n)/2)*1e3
echo "kick_mv = $&kick"

linearize v(decision) v(topn) v(topp)
let vd = v(topn) - v(topp)
let cycle = 1
let previous = 0
let flips = 0
let threshold_up = 0
let threshold_down = 0
while cycle lt 240
  let level = v(decision)[200*cycle + 190]
  let now = 0
  if level gt $supply_half
    let now = 1
  end
  if now ne previous
    let flips = flips + 1
    let midpoint = (vd[200*cycle + 100] + vd[200*cycle - 100])/2
    if now eq 1
      let threshold_up = midpoint
    else
      let threshold_down = midpoint
    end
  end
  let previous = now
  let cycle = cycle + 1
end
if flips eq 2
  let offset = (threshold_up + threshold_down)/2/lsb_v
  let hysteresis = (threshold_up - threshold_down)/2/lsb_v
else
  echo "decision flipped $&flips times on the ramp"
  let offset = 99
  let hysteresis = 99
end
echo "offset_lsb = $&offset"
echo "hysteresis_lsb = $&hysteresis"

* REGENERATION AT 0.1 LSB
* The inputs sit 0.1 LSB below, above, then below the measured threshold.
alterparam ramp_on = 0
alterparam step_on = 1
alterparam trim = $&offset
reset
tran 0.05n 120n
let t_q = -1
let t_qb = -1
meas tran t_q when v(decision)=$supply_half rise=1 td=59n
meas tran t_qb when v(decision_b)=$supply_half rise=1 td=99n
let regen_q = (t_q - 60n)*1e9
let regen_qb = (t_qb - 100n)*1e9
if t_q lt 60n
  let regen_q = 99
end
if t_qb lt 100n
  let regen_qb = 99
end
echo "regen_ns = $&regen_q"
echo "regen_ns = $&regen_qb"

* SET AND RESET OVERLAP
* An SR input counts as active above 0.4 VDD, the lowest input threshold of the NOR gates over
* the process corners and supplies (0.41 VDD at sf, -40 C). A lower level only lengthens the overlap.
let sr_threshold = 0.4*v(vdd)[0]
let both_active = (v(xlat.lpi) gt sr_threshold) * (v(xlat.lni) gt sr_threshold)
meas tran overlap_above integ both_active from=60n to=80n
meas tran overlap_below integ both_active from=100n to=120n
let overlap_above_ns = overlap_above*1e9
let overlap_below_ns = overlap_below*1e9
echo "sr_overlap_ns = $&overlap_above_ns"
echo "sr_overlap_ns = $&overlap_below_ns"

* PREAMP
op
let tail_headroom = v(xpre.tail)
let output_cm = (v(pre_p) + v(pre_n))/2
echo "preamp_tail_v = $&tail_headroom"
echo "preamp_outcm_v = $&output_cm"
ac dec 20 1meg 10g
let gain = mag(v(pre_p) - v(pre_n))/mag(v(topn) - v(topp))
meas ac gain_low find gain at=1meg
let gain_corner = gain_low/sqrt(2)
let f_corner = -1
meas ac f_corner when gain=gain_corner fall=1
let f_mhz = f_corner/1e6
echo "preamp_gain = $&gain_low"
echo "preamp_f3db_mhz = $&f_mhz"
set preamp_gain_low = "$&gain_low"

* NOISE ESTIMATE
* Output noise over the preamp's own band, referred through its gain. The plate resistors of this
* bench add about 40 uV. The latch is clocked, so .noise can't see it and it is left out.
noise v(pre_p, pre_n) vramp_n dec 20 1k 10g
let noise_input = onoise_total/$preamp_gain_low*1e6
echo "preamp_noise_uv = $&noise_input"
.endc

.end
