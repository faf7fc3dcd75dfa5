.subckt borsar VINP VINN VREF CLK RST_N EN VDD VSS
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 VALID
+ TEST_MODE TEST_CODE0 TEST_CODE1 TEST_CODE2 TEST_CODE3 TEST_CODE4 TEST_CODE5 TEST_CODE6 TEST_CODE7 TEST_CODE8 TEST_CODE9 TEST_DECISION

* CONTROL
* The control runs in Icarus (model ctl, defined by the testbench). Buses are
* listed most significant bit first, as d_cosim maps them.
abridge_in [CLK RST_N EN TEST_MODE TEST_CODE9 TEST_CODE8 TEST_CODE7 TEST_CODE6 TEST_CODE5 TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0]
+ [d_clk d_rst_n d_en d_test_mode d_test_code9 d_test_code8 d_test_code7 d_test_code6 d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0] bridge_in
abridge_decision [decision] [d_decision] bridge_decision
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* The decision bridge reads an unknown between 35 % and 65 % of the supply,
* so a metastable latch reaches the control as an unknown.
.model bridge_decision adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
+ rise_delay=10p fall_delay=10p

actl [d_clk d_rst_n d_en d_decision d_test_mode d_test_code9 d_test_code8 d_test_code7 d_test_code6 d_test_code5 d_test_code4 d_test_code3 d_test_code2 d_test_code1 d_test_code0]
+ [d_st d_sin d_conv d_latch d_amp d_track d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+ d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid d_test_decision] ctl

abridge_out [d_st d_sin d_conv d_latch d_amp d_track d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+ d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid d_test_decision]
+ [drive_st drive_sin drive_conv drive_latch drive_amp drive_track drive_hi9 drive_hi8 drive_hi7 drive_hi6 drive_hi5 drive_hi4 drive_hi3 drive_hi2 drive_hi1 drive_hi0
+ drive_lo9 drive_lo8 drive_lo7 drive_lo6 drive_lo5 drive_lo4 drive_lo3 drive_lo2 drive_lo1 drive_lo0
+ DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 VALID TEST_DECISION] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

* ANALOG BLOCKS
.include spice/analog.inc
.ends borsar
