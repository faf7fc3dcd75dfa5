borsar mid-scale code under VDD ripple
.include benches/ripple_supply.inc
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu
.csparam max_step=0.5n

.include benches/ripple_frames.inc
.end
