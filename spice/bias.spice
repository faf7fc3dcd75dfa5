.subckt bias VREF VSS NBIAS EN
* In standby the switch under the diode cuts the branch, and the diode and NBIAS rest at VREF
* with no current. The preamplifier's own tail switch holds its tail off.
xref VREF diode VSS sky130_fd_pr__res_high_po w=0.69 l=109 $ 52 kohm sets 10 uA into the diode at tt
xdiode diode diode diode_switch VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of the preamp tail
xenable diode_switch EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one twelfth of the preamp's tail switch, cuts the branch in standby
xfilter diode NBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=85 $ 40 kohm, pole near 1.3 MHz with the cap and the tail gate
xcap VSS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 2.3 pF, low threshold so it stays inverted at 0.69 V
.ends bias
