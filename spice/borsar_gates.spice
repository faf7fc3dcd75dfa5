.subckt borsar_gates VINP VINN VREF CLK RST_N EN VDD VSS
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 VALID
+ TEST_MODE TEST_CODE0 TEST_CODE1 TEST_CODE2 TEST_CODE3 TEST_CODE4 TEST_CODE5 TEST_CODE6 TEST_CODE7 TEST_CODE8 TEST_CODE9 TEST_DECISION
+ VDD_CONTROL

* CONTROL
* The synthesised control as kit cells (make gates). Its cells have a supply
* pin of their own, VDD_CONTROL, so a testbench can read their current apart.
xcontrol CLK RST_N EN decision TEST_MODE
+ TEST_CODE0 TEST_CODE1 TEST_CODE2 TEST_CODE3 TEST_CODE4 TEST_CODE5 TEST_CODE6 TEST_CODE7 TEST_CODE8 TEST_CODE9
+ drive_st drive_sin drive_conv drive_latch drive_amp drive_track
+ drive_hi0 drive_hi1 drive_hi2 drive_hi3 drive_hi4 drive_hi5 drive_hi6 drive_hi7 drive_hi8 drive_hi9
+ drive_lo0 drive_lo1 drive_lo2 drive_lo3 drive_lo4 drive_lo5 drive_lo6 drive_lo7 drive_lo8 drive_lo9
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 VALID TEST_DECISION
+ VDD_CONTROL VSS control

* ANALOG BLOCKS
.include spice/analog.inc
.ends borsar_gates

.include build/gates/control.spice
