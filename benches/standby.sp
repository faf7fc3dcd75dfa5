borsar standby current with the control as kit cells
* Device bypass left VREF's few nA of leakage at the level of the integration error (0.03 uA
* here, 0.23 uA at half the tolerances), so every device is evaluated at every step.
.options method=gear klu bypass=0
.csparam accuracy=1
.include benches/standby.inc
.end
