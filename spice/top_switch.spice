.subckt top_switch TOPP TOPN VREF VDD VSS ST STB

* TOP PLATES TO VREF
* In the first trials a top plate reaches 1.74 V, above a 1.62 V supply. A standard pfet with
* its gate at VDD then leaks 0.2 to 0.7 uA at ff and 85 C, so the pfets are high-threshold
* (2.6 and 4.9 nA there) and three times wider to keep their resistance at ss_cold.
xpp TOPP STB VREF VDD sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 940 ohm at ss_cold, carries VREF where the nfet is nearly off
xnp TOPP ST VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helps at ff_hot, small to keep top-plate junctions low
xpn TOPN STB VREF VDD sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ same as TOPP side
xnn TOPN ST VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as TOPP side

* SHORTING TG
* The shorting pfet is four single fingers stacked on the axis of the drawing, each with TOPP on
* one side and TOPN on the other, so that the two sides stay mirror images. A finger shared by
* both sides would need a crossing of TOPP and TOPN, which no mirror-symmetric wiring allows.
xps1 TOPP STB TOPN VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of 48 um, which halves the differential resistance, 310 ohm a side with the TGs above
xps2 TOPP STB TOPN VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of the shorting pfet
xps3 TOPP STB TOPN VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of the shorting pfet
xps4 TOPP STB TOPN VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ a quarter of the shorting pfet
xns TOPP ST TOPN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the side TGs
.ends top_switch
