borsar waveforms of the first converted frames
.include benches/dc_inputs.inc
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu

.control
set num_threads=1
save v(clk) v(vinp) v(vinn) v(xadc.topp) v(xadc.topn) v(xadc.pre_p) v(xadc.pre_n) v(xadc.decision) v(xadc.lclk) v(xadc.xcdac.bp9) v(xadc.xcdac.bn9) v(xadc.st) v(xadc.sin) v(xadc.amp) v(vref)
tran 0.5n 2.52u
set wr_singlescale
set wr_vecnames
wrdata frames.txt v(clk) v(vinp) v(vinn) v(xadc.topp) v(xadc.topn) v(xadc.pre_p) v(xadc.pre_n) v(xadc.decision) v(xadc.lclk) v(xadc.xcdac.bp9) v(xadc.xcdac.bn9) v(xadc.st) v(xadc.sin) v(xadc.amp) v(vref)
meas tran peak_top_p max v(xadc.topp) from=920n to=2.52u
meas tran peak_top_n max v(xadc.topn) from=920n to=2.52u
.endc
.end
