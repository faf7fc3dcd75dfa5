.include spice/wires.inc
* SWITCH DRIVERS
xdriver VDD VSS drive_st drive_sin drive_conv drive_latch drive_amp drive_track EN
+ drive_hi0 drive_hi1 drive_hi2 drive_hi3 drive_hi4 drive_hi5 drive_hi6 drive_hi7 drive_hi8 drive_hi9
+ drive_lo0 drive_lo1 drive_lo2 drive_lo3 drive_lo4 drive_lo5 drive_lo6 drive_lo7 drive_lo8 drive_lo9
+ st stb sin sinb conv convb lclk amp track bias_en
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ driver

* CAPACITOR ARRAY AND TOP-PLATE SWITCHES
xcdac VINP VINN topp topn VREF VSS sin sinb conv convb
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ cdac
xtop topp topn VREF VDD VSS st stb top_switch

* COMPARATOR
xpre topn topp pre_p pre_n nbias amp track VDD VSS preamp
xlatch pre_p pre_n lclk decision decision_b VDD VSS latch

* BIAS AND REFERENCE DECOUPLING
xbias VREF VSS nbias bias_en bias
xdecoupling VREF VSS decoupling

* ROUTES BETWEEN CELLS
xwires_comparator pre_p pre_n nbias decision VSS wires_comparator
xwires_drivers st stb sin sinb conv convb lclk amp track bias_en
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
+ hib0 hib1 hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9
+ lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 lob8 lob9
+ VSS wires_drivers
