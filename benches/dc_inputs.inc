* EIGHT DC INPUTS
.param vd0=0
.param vd1={-vref+988.5*lsb}
.param vd2={-vref+330.5*lsb}
.param vd3={-vref+37.5*lsb}
.param vd4={-vref+690.5*lsb}
.param vd5={-vref+181.5*lsb}
.param vd6={-vref+843.5*lsb}
.param vd7={-vref+466.5*lsb}
.param vd8={-vref+555.5*lsb}
.param vd9={vd8} vd10={vd8}
.include benches/inputs.inc
