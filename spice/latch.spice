.subckt latch INP INN CLK Q QB VDD VSS
* STRONGARM
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ evaluates in under 1 ns at ss_cold
xinp dp INP tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1.7 mV sigma, 0.25 mV behind the preamp, and half the kickback charge of 32/0.5
xinn dn INN tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1.7 mV sigma, 0.25 mV behind the preamp, and half the kickback charge of 32/0.5
xnp lp ln dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length for regeneration speed, since the drawn lp and ln carry about 20 fF of wiring; its mismatch is divided by the preamp gain
xnn ln lp dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length for regeneration speed, since the drawn lp and ln carry about 20 fF of wiring; its mismatch is divided by the preamp gain
xpp lp ln VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length for regeneration speed, since the drawn lp and ln carry about 20 fF of wiring; its mismatch is divided by the preamp gain
xpn ln lp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ minimum length for regeneration speed, since the drawn lp and ln carry about 20 fF of wiring; its mismatch is divided by the preamp gain
xrlp lp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge well inside 20 ns
xrln ln CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge well inside 20 ns
xrdp dp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge well inside 20 ns
xrdn dn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge well inside 20 ns

* SR INPUT INVERTERS
* Both outputs of the StrongARM dip to about 0.6 to 0.85 V together before they split, so these
* inverters trip low (weak PMOS) to keep the set and reset inputs from being active at once.
* They also give the StrongARM the same load whatever state the SR latch holds, which
* otherwise costs about 1 LSB of hysteresis.
xip lpi lp VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, trip point below the common dip
xin lpi lp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trip point below the common dip
xjp lni ln VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, trip point below the common dip
xjn lni ln VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, trip point below the common dip

* SR LATCH
xa1 a1 lpi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS
xa2 holdb hold a1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS
xa3 holdb lpi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, internal node
xa4 holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, internal node
xb1 b1 lni VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS
xb2 hold holdb b1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS
xb3 hold lni VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, internal node
xb4 hold holdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, internal node

* OUTPUTS
xqp Q holdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 10 fF of wire
xqn Q holdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 10 fF of wire
xqbp QB hold VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as Q to balance the SR latch
xqbn QB hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as Q to balance the SR latch

* KICKBACK NEUTRALISER
* At reset the input pair loses its channel as tail, dp and dn rise, and that charge lifts INP and
* INN by several hundred mV, above VDD when the preamp is overdriven. A replica device on each
* input has its drain and source on a clock that falls at reset, so it forms a channel over the same
* interval and takes the charge back. At evaluation the two swap again. The buffer keeps the
* replicas off the clock driver.
xck1n clock_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ drops clock_bar fast enough at evaluation that cancel rises with the tail, not after it
xck1p clock_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lifts clock_bar fast enough through the drawn wiring that cancel falls with the tail at reset
xck2n cancel clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ ramps cancel down as fast as tail rises at reset through the drawn wiring, two fingers so that it sits on the axis with cancel in the middle
xck2p cancel clock_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lifts cancel within 0.3 ns, as fast as tail falls
xdp cancel INP cancel VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ 14/0.5 against the 16/0.5 pair, because it also swings both overlaps by VDD
xdn cancel INN cancel VSS sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ 14/0.5 against the 16/0.5 pair, because it also swings both overlaps by VDD
.ends latch
