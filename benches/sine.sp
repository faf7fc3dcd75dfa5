borsar coherent sine near fs/2 at -0.5 dBFS
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu

* SINE
* 31 cycles in 64 frames. Sample n is taken at the rising edge of clock 8 of
* frame n+1, where the sine's phase is 2 pi 31 n/64 + 0.3 rad, so that the
* samples sit on no symmetric set of points.
.param cycles=31 record=64 level_dbfs=-0.5 phase=0.3
.param half_turn=3.14159265358979
.param fin={cycles/(record*tframe)}
.param amplitude={vref*pow(10, level_dbfs/20)}
.param first_sample={tstart + tframe + 8*tclk}
.param phase_degrees={(phase - 2*half_turn*fin*first_sample)*180/half_turn}

* SUPPLY
vvdd vdd 0 {vdd}

* INPUTS
vinp vinp_source 0 sin({vcm} {amplitude/2} {fin} 0 0 {phase_degrees})
vinn vinn_source 0 sin({vcm} {amplitude/2} {fin} 0 0 {phase_degrees + 180})

.csparam frames=64
.include benches/frames.inc
.end
