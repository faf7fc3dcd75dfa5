borsar conversion at both ends of the range
* The centres of codes 1023 and 0 lift a top plate highest in the first
* trials, above a 1.62 V supply, where the off top-plate switches leak most.
.param vd0=0
.param vd1={-vref+1023.5*lsb}
.param vd2={-vref+0.5*lsb}
.param vd3={-vref+1023.5*lsb}
.param vd4={vd3} vd5={vd3} vd6={vd3} vd7={vd3} vd8={vd3} vd9={vd3} vd10={vd3}
.include benches/inputs.inc
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu
.csparam frames=3
.include benches/frames.inc
.end
