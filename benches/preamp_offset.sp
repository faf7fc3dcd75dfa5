borsar preamp: input-referred offset and gain at the reference common mode

* SUPPLY AND BIAS
* A kit copy of the bias diode with its enable switch, fed by the bias branch's 10 uA
vdd vdd 0 {vdd}
ibias vdd nbias dc 10u
xdiode nbias nbias diode_switch 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xenable diode_switch vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
vcm cm 0 dc {vref}
vdiff inp cm dc 0

* PREAMP
* Tail on and its gate joined to NBIAS, as while the converter decides
xpre inp cm outp outn nbias vdd vdd vdd 0 preamp

.control
set num_threads=1
save v(outp) v(outn) v(xpre.tail)

* OFFSET
* Output at zero input over the gain from a 2 mV differential step
dc vdiff -1m 1m 1m
let output = v(outp) - v(outn)
let gain = (output[2] - output[0])/2m
let offset = output[1]/gain*1e3
let output_cm = (v(outp)[1] + v(outn)[1])/2
echo "preamp_offset_mv = $&offset"
echo "preamp_gain = $&gain"
echo "preamp_outcm_v = $&output_cm"
.endc

.end
