borsar mid-scale code under VDD ripple with the control as kit cells
.include benches/ripple_supply.inc
.include benches/converter_gates.inc
* Step and tolerance of the power deck, where half of both gives the same codes
.options method=gear klu reltol=5e-4
.csparam max_step=0.1n
.include benches/ripple_frames.inc
.end
