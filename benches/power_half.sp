borsar supply current with the control as kit cells at half the step and tolerance
.include benches/dc_inputs.inc
.include benches/converter_gates.inc
.options method=gear klu bypass=1
.csparam accuracy=0.5
.include benches/power.inc
.end
