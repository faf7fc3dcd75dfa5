borsar top-plate switches: charge injected into TOPP and TOPN as the switches open

.param plate_side = 52.8

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vref}

* GATE LINES
* ST falls and STB rises together at 10 ns with the driver's 0.25 ns edges.
vst st 0 pulse({vdd} 0 10n 0.25n 0.25n 100n 200n)
vstb stb 0 pulse(0 {vdd} 10n 0.25n 0.25n 100n 200n)

* TOP PLATES
* One MIM a side stands for the array's top-plate capacitance, 5.6 pF at tt. The sense sources
* carry each plate's charge.
xdut topp topn vref vdd 0 st stb top_switch
vsense_p topp plate_p 0
vsense_n topn plate_n 0
xplate_p plate_p 0 sky130_fd_pr__cap_mim_m3_1 w={plate_side} l={plate_side}
xplate_n plate_n 0 sky130_fd_pr__cap_mim_m3_1 w={plate_side} l={plate_side}

.control
set num_threads=1
save v(topp) v(topn) vsense_p#branch vsense_n#branch
tran 5p 30n
meas tran charge_p integ vsense_p#branch from=9n to=30n
meas tran charge_n integ vsense_n#branch from=9n to=30n
meas tran before_p find v(topp) at=9n
meas tran after_p find v(topp) at=30n
meas tran before_n find v(topn) at=9n
meas tran after_n find v(topn) at=30n
let difference = abs(charge_p - charge_n)*1e15
let injected_p = charge_p*1e15
let injected_n = charge_n*1e15
let step_p = (after_p - before_p)*1e3
let step_n = (after_n - before_n)*1e3
echo "charge_difference_fc = $&difference"
echo "charge_topp_fc = $&injected_p"
echo "charge_topn_fc = $&injected_n"
echo "step_topp_mv = $&step_p"
echo "step_topn_mv = $&step_n"
.endc

.end
