.subckt preamp INP INN OUTP OUTN NBIAS AMP TRACK VDD VSS
xinp drain_n INP tail VSS sky130_fd_pr__nfet_01v8 w=384 l=1 nf=16 ad=55.68 as=62.64 pd=388.64 ps=437.22 $ 384 um2 for 0.3 mV sigma, wider is slower to recover from overdrive
xinn drain_p INN tail VSS sky130_fd_pr__nfet_01v8 w=384 l=1 nf=16 ad=55.68 as=62.64 pd=388.64 ps=437.22 $ 384 um2 for 0.3 mV sigma, wider is slower to recover from overdrive
xcasn OUTN VDD drain_n VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ shields OUTN from the top-plate swing in Cgd, low threshold for headroom, narrow because its drain sets the bandwidth
xcasp OUTP VDD drain_p VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ shields OUTP from the top-plate swing in Cgd, low threshold for headroom, narrow because its drain sets the bandwidth
xtail tail tail_gate tail_switch VSS sky130_fd_pr__nfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ twelve fingers of the 8/2 bias diode for 120 uA, long for output resistance

* LOADS
* Each load is 8.3 kohm for gain 12 and 1.17 V output CM at ss_cold, 2.85 um wide for matching. It
* is drawn as four series segments interleaved with the other side's, and each segment is 17.01 um
* rather than a quarter of 71.8 um, because every segment adds its two end resistances (about 143 ohm).
xloadp1 VDD load_p1 VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor
xloadp2 load_p1 load_p2 VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor
xloadp3 load_p2 load_p3 VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor
xloadp4 load_p3 OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor
xloadn1 VDD load_n1 VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor
xloadn2 load_n1 load_n2 VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor
xloadn3 load_n2 load_n3 VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor
xloadn4 load_n3 OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=17.01 $ one quarter of the 8.3 kohm load, 17.01 um so the four heads add up to 71.8 um of one resistor

* TAIL SWITCH AND GATE HOLD
* Switching the tail moves about 0.2 pC in its gate, which kicked NBIAS by 55 mV with a 160 ns
* recovery. The tail gate is therefore cut from NBIAS half a clock before the tail turns off and
* joined again half a clock after it turns on, so its own capacitance holds the gate charge over
* the off time and the current returns at its old value. The bias diode carries one twelfth of
* the tail switch, so the mirror sees the same drop on both sides.
xamp tail_switch AMP VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ about 20 ohm at ss_cold, 2.4 mV of the 0.27 V tail headroom
xtrack tail_gate TRACK NBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current, small so it injects 0.2 mV onto the 1.6 pF gate
.ends preamp
