borsar carries of bits 7, 8 and 9
* Code centres on both sides of each carry, in both halves of the range,
* ordered so that every frame follows a large step.
.param vd0=0
.param vd1={-vref+255.5*lsb}
.param vd2={-vref+768.5*lsb}
.param vd3={-vref+127.5*lsb}
.param vd4={-vref+896.5*lsb}
.param vd5={-vref+511.5*lsb}
.param vd6={-vref+256.5*lsb}
.param vd7={-vref+767.5*lsb}
.param vd8={-vref+128.5*lsb}
.param vd9={-vref+895.5*lsb}
.param vd10={-vref+512.5*lsb}
.include benches/inputs.inc
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu
.csparam frames=10
.include benches/frames.inc
.end
