borsar array: DNL at the MSB transition
.include benches/array.inc
.end
