borsar latch: decision time from 0.1 mV at the preamp's output common mode

* The decision turns on 0.1 mV, so the default reltol would let the inputs drift by more than that.
.option reltol=1e-4

.param first = 0
.param second = 0
.param third = 0
.param fourth = 0
.include spice/preamp.spice
.include spice/wires.inc

* SUPPLY AND BIAS
* A kit copy of the bias diode with its enable switch, fed by the bias branch's 10 uA
vdd vdd 0 {vdd}
ibias vdd nbias dc 10u
xdiode nbias nbias diode_switch 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xenable diode_switch vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOURCE
* The schematic preamp drives the latch, so the latch sees the preamp's own output common mode,
* source impedance and recovery from kickback at each corner. The preamp's input steps 1 ns after
* each reset starts, to values set below from its gain.
vcm cm 0 dc {vref}
vdiff inp cm dc 0 pwl(0 {first} 41n {first} 42n {second} 81n {second} 82n {third} 121n {third} 122n {fourth})
xpre inp cm pre_p pre_n nbias vdd vdd vdd 0 preamp
xwires pre_p pre_n nbias q 0 wires_comparator

* LATCH
* Fires on the rising edge of its clock, 20 ns into each 40 ns period, and resets on the falling edge
vclk clk 0 pulse(0 {vdd} 19.75n 0.5n 0.5n 19.5n 40n)
xlatch pre_p pre_n clk q qb vdd 0 latch
cq qb 0 5f

.ic v(xlatch.hold)=0 v(xlatch.holdb)={vdd}

.control
set num_threads=1
save v(pre_p) v(pre_n) v(q) v(clk) v(vdd)

* PREAMP GAIN
* Figures that later analyses need are kept in variables, because each analysis starts a new plot.
dc vdiff -1m 1m 1m
let output = v(pre_p) - v(pre_n)
let gain = (output[2] - output[0])/2m
let output_cm = (v(pre_p)[1] + v(pre_n)[1])/2
let big = 2m/gain
let half = v(vdd)[0]/2
echo "preamp_gain = $&gain"
echo "latch_input_cm_v = $&output_cm"
set gain_value = "$&gain"
set big_value = "$&big"
set half_value = "$&half"

* THRESHOLD
* Bisection over 2 mV either side at the latch, after a firing that decided the other way, so
* that each edge is timed from its own threshold. Ten steps leave it within 4 uV.
set side = 0
repeat 2
  set low = "-2m"
  set high = "2m"
  repeat 10
    let middle = ($low + $high)/2
    let preset = (2*$side - 1)*$big_value
    let trial = middle/$gain_value
    set middle_value = "$&middle"
    alterparam first = $&preset
    alterparam second = $&trial
    reset
    tran 0.05n 80n
    let decided = v(q)[length(v(q)) - 1]
    if decided gt $half_value
      set high = "$middle_value"
    else
      set low = "$middle_value"
    end
  end
  let threshold = ($low + $high)/2
  let threshold_uv = threshold*1e6
  echo "latch_threshold_uv = $&threshold_uv"
  if $side eq 0
    set threshold_up = "$&threshold"
  else
    set threshold_down = "$&threshold"
  end
  set side = 1
end

* DECISION TIME
* 0.1 mV beyond each threshold after 2 mV of the other sign, so the SR latch must change state,
* timed from the firing clock edge through VDD/2 to Q crossing VDD/2
let above = ($threshold_up + 0.1m)/$gain_value
let below = ($threshold_down - 0.1m)/$gain_value
let preset_low = -$big_value
let preset_high = $big_value
alterparam first = $&preset_low
alterparam second = $&above
alterparam third = $&preset_high
alterparam fourth = $&below
reset
tran 0.05n 160n
let half = $half_value
meas tran above_p find v(pre_p) at=59.5n
meas tran above_n find v(pre_n) at=59.5n
meas tran below_p find v(pre_p) at=139.5n
meas tran below_n find v(pre_n) at=139.5n
let input_above_uv = (above_p - above_n)*1e6
let input_below_uv = (below_p - below_n)*1e6
echo "latch_input_uv = $&input_above_uv"
echo "latch_input_uv = $&input_below_uv"
let fire_above = -1
let fire_below = -1
let flip_above = -1
let flip_below = -1
meas tran fire_above when v(clk)=$&half rise=1 td=55n
meas tran fire_below when v(clk)=$&half rise=1 td=135n
meas tran flip_above when v(q)=$&half cross=1 td=55n
meas tran flip_below when v(q)=$&half cross=1 td=135n
let decision_above = (flip_above - fire_above)*1e9
let decision_below = (flip_below - fire_below)*1e9
if flip_above lt fire_above
  let decision_above = 99
end
if flip_below lt fire_below
  let decision_below = 99
end
if flip_above gt 80n
  let decision_above = 99
end
if flip_below gt 160n
  let decision_below = 99
end
echo "latch_decision_ns = $&decision_above"
echo "latch_decision_ns = $&decision_below"
.endc

.end
