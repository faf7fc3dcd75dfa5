borsar supply current with the control as kit cells
.include benches/dc_inputs.inc
.include benches/converter_gates.inc
.options method=gear klu bypass=1
.csparam accuracy=1
.include benches/power.inc
.end
