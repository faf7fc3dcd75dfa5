comparator with a flip level of its own for each firing class
* Behavioural stand-in for the comparator, a test fixture for the bisection and no part of the macro.
.param vref=1.2
.param lsb={2*vref/1024}
.param span=1
.param ramp_time=6.4u
.param direction=1
.param vsupply=1.8
.param ripple=0
.param ripple_origin=0
.param level_0=0 level_1=0 level_2=0 level_3=0
.param flip_0=0.5e-3 flip_1=-0.8e-3 flip_2=1.2e-3 flip_3=0.2e-3

* SUPPLY
vdd vdd 0 pulse({vsupply-ripple} {vsupply+ripple} {ripple_origin} 1n 1n 79n 160n)

* TOP PLATES
vramp_n ramp_n 0 pwl(0 {vref - direction*span*lsb/2} {ramp_time} {vref + direction*span*lsb/2})
vramp_p ramp_p 0 pwl(0 {vref + direction*span*lsb/2} {ramp_time} {vref - direction*span*lsb/2})
vlevel_n level_n ramp_n pwl(0 {level_0/2} 25n {level_0/2} 25.5n {level_1/2} 65n {level_1/2}
+ 65.5n {level_2/2} 105n {level_2/2} 105.5n {level_3/2} 145n {level_3/2} 145.5n {level_0/2} 160n {level_0/2} r=0)
vlevel_p ramp_p level_p pwl(0 {level_0/2} 25n {level_0/2} 25.5n {level_1/2} 65n {level_1/2}
+ 65.5n {level_2/2} 105n {level_2/2} 105.5n {level_3/2} 145n {level_3/2} 145.5n {level_0/2} 160n {level_0/2} r=0)
rsource_n level_n topn 1k
rsource_p level_p topp 1k
cplate_n topn 0 1p
cplate_p topp 0 1p

* FLIP LEVELS
* Each class's flip is in force over the same window as its plate level.
vflip flip 0 pwl(0 {flip_0} 25n {flip_0} 25.5n {flip_1} 65n {flip_1}
+ 65.5n {flip_2} 105n {flip_2} 105.5n {flip_3} 145n {flip_3} 145.5n {flip_0} 160n {flip_0} r=0)

* LATCH
* The switch closes from 19.1 to 20.1 ns of every 40 ns clock, so the hold capacitor keeps the
* firing's decision until the next one.
bcompare compare 0 v = v(vdd)/2*(1 + tanh(1e7*(v(topn, topp) - v(flip))))
vsample sample 0 pulse(0 1 19n 0.1n 0.1n 1n 40n)
ssample compare decision sample 0 sampler
.model sampler sw vt=0.5 vh=0 ron=1 roff=1e12
chold decision 0 1p
