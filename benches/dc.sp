borsar dc transfer at eight inputs
.include benches/dc_inputs.inc
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu
.csparam frames=8
.include benches/frames.inc
.end
