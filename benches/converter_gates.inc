.include benches/testbench.inc

* CONVERTER, CONTROL AS KIT CELLS
* The control's supply pin is tied to VDD through vvdd_control, which reads
* the control's own current. vvdd carries it too.
xadc vinp vinn vref clk rst_n en vdd 0
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid
+ 0 0 0 0 0 0 0 0 0 0 0 test_decision
+ vdd_control
+ borsar_gates
vvdd_control vdd vdd_control 0
.include spice/borsar_gates.spice
