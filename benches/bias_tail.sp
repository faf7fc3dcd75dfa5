borsar bias: tail current that NBIAS sets in a copy of the preamplifier's tail

.include spice/wires.inc

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vref}

* ENABLE
* Standby until 100 ns, so the run starts with the branch cut and NBIAS at VREF.
ven en 0 pwl(0 0 100n 0 100.25n {vdd})
xdut vref 0 nbias en bias
* Only NBIAS of the comparator's route is in this deck; its other nets rest on VDD.
xwires_comparator vdd vdd nbias vdd 0 wires_comparator

* TAIL COPY
* The preamplifier's tail with its switch and gate hold, both on, and its drain at the tail
* node's usual level, the input common mode less the input pair's gate-source voltage.
xtrack tail_gate vdd nbias 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail tail_gate tail_switch 0 sky130_fd_pr__nfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xamp tail_switch vdd 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
vtail tail 0 dc 0.5

.control
set num_threads=1
save vtail#branch v(nbias) vref#branch
tran 1n 4u
meas tran tail_final avg vtail#branch from=3.5u to=4u
meas tran branch_final avg vref#branch from=3.5u to=4u
meas tran nbias_final avg v(nbias) from=3.5u to=4u
let tail_ua = -tail_final*1e6
let branch_ua = -branch_final*1e6
echo "tail_ua = $&tail_ua"
echo "branch_ua = $&branch_ua"
echo "nbias_v = $&nbias_final"

* START-UP
* The tail starts high, with NBIAS at VREF, and falls to its final current. The start-up time
* is the last time after EN rises that it leaves the band of 10 % around that current.
let band = 1.1*tail_final
meas tran settled when vtail#branch=band cross=last
let startup_ns = (settled - 100n)*1e9
echo "startup_ns = $&startup_ns"
.endc

.end
