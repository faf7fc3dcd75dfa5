* INPUT STEPS
* A reset frame, then up to ten inputs vd1 to vd10, each applied 5 ns after
* the input switches of the frame before have opened. A deck that converts
* fewer frames repeats its last input in the slots it does not use.
.param thold=5n
.param ts1={tstart+8.5*tclk+thold}
.param ts2={ts1+tframe} ts3={ts2+tframe} ts4={ts3+tframe} ts5={ts4+tframe}
.param ts6={ts5+tframe} ts7={ts6+tframe} ts8={ts7+tframe} ts9={ts8+tframe} ts10={ts9+tframe}

* SUPPLY
vvdd vdd 0 {vdd}

* INPUTS
vinp vinp_source 0 pwl(0 {vcm+vd0/2}
+ {ts1} {vcm+vd0/2} {ts1+tedge} {vcm+vd1/2}
+ {ts2} {vcm+vd1/2} {ts2+tedge} {vcm+vd2/2}
+ {ts3} {vcm+vd2/2} {ts3+tedge} {vcm+vd3/2}
+ {ts4} {vcm+vd3/2} {ts4+tedge} {vcm+vd4/2}
+ {ts5} {vcm+vd4/2} {ts5+tedge} {vcm+vd5/2}
+ {ts6} {vcm+vd5/2} {ts6+tedge} {vcm+vd6/2}
+ {ts7} {vcm+vd6/2} {ts7+tedge} {vcm+vd7/2}
+ {ts8} {vcm+vd7/2} {ts8+tedge} {vcm+vd8/2}
+ {ts9} {vcm+vd8/2} {ts9+tedge} {vcm+vd9/2}
+ {ts10} {vcm+vd9/2} {ts10+tedge} {vcm+vd10/2})
vinn vinn_source 0 pwl(0 {vcm-vd0/2}
+ {ts1} {vcm-vd0/2} {ts1+tedge} {vcm-vd1/2}
+ {ts2} {vcm-vd1/2} {ts2+tedge} {vcm-vd2/2}
+ {ts3} {vcm-vd2/2} {ts3+tedge} {vcm-vd3/2}
+ {ts4} {vcm-vd3/2} {ts4+tedge} {vcm-vd4/2}
+ {ts5} {vcm-vd4/2} {ts5+tedge} {vcm-vd5/2}
+ {ts6} {vcm-vd5/2} {ts6+tedge} {vcm-vd6/2}
+ {ts7} {vcm-vd6/2} {ts7+tedge} {vcm-vd7/2}
+ {ts8} {vcm-vd7/2} {ts8+tedge} {vcm-vd8/2}
+ {ts9} {vcm-vd8/2} {ts9+tedge} {vcm-vd9/2}
+ {ts10} {vcm-vd9/2} {ts10+tedge} {vcm-vd10/2})
