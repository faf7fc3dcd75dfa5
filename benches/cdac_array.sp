borsar array on the drawn cdac: DNL at the MSB transition

* NEXT STAGES
* Only cdac is a cell of this configuration, so the blocks around it come in as schematics.
.include spice/driver.spice
.include spice/top_switch.spice
.include spice/preamp.spice
.include spice/bias.spice
.include spice/latch.spice
.include spice/decoupling.spice

.include benches/array.inc
.end
