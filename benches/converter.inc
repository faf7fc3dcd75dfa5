.include benches/testbench.inc

* CONVERTER
xadc vinp vinn vref clk rst_n en vdd 0
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid
+ 0 0 0 0 0 0 0 0 0 0 0 test_decision
+ borsar
.include spice/borsar.spice
