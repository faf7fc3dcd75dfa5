borsar standby current with the control as kit cells at half the step and tolerance
* Device bypass left VREF's few nA of leakage at the level of the integration error (0.03 uA
* here, 0.23 uA at half the tolerances), so every device is evaluated at every step.
.options method=gear klu bypass=0
.csparam accuracy=0.5
.include benches/standby.inc
.end
