borsar decoupling: capacitance at the reference voltage

* The small-signal source rides on VREF, and the capacitance comes from the reactive part of
* its current. At 1 MHz the channel resistance of the 4 um gates is far below the reactance.
vref vref 0 dc {vref} ac 1
xdut vref 0 decoupling

.control
set num_threads=1
ac lin 1 1meg 1meg
let admittance = -vref#branch
let capacitance = imag(admittance)/(2*pi*1e6)*1e12
let resistance = real(1/admittance)
echo "capacitance_pf = $&capacitance"
echo "series_ohm = $&resistance"
.endc

.end
