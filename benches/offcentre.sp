borsar off-centre inputs at the carries of bits 8 and 6
* Quarter-LSB points either side of the carry into bit 8, and a point inside
* code 191 next to the carry into bit 6, in both halves of the range.
.param vd0=0
.param vd1={-vref+255.25*lsb}
.param vd2={-vref+767.75*lsb}
.param vd3={-vref+255.75*lsb}
.param vd4={-vref+767.25*lsb}
.param vd5={-vref+191.3*lsb}
.param vd6={-vref+831.3*lsb}
.param vd7={vd6} vd8={vd6} vd9={vd6} vd10={vd6}
.include benches/inputs.inc
.include benches/converter.inc
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/control.vvp"] delay=200p
.options method=gear klu
.csparam frames=6
.include benches/frames.inc
.end
