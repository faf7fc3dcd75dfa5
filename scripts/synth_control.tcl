yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
# The clock gate is the kit cell in synthesis and a latch model in simulation.
read_slang -D SYNTHESIS rtl/clock_gate.sv rtl/control.sv
hierarchy -check -top control
synth -top control -flatten

# KIT CELLS
# The lpflow cells belong to switched power domains and the probe cells carry
# metal on every layer, so neither is used.
dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $liberty
abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
opt_clean -purge

# CONSTANTS AND FEEDTHROUGHS
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

stat -liberty $liberty
write_verilog -noattr -noexpr $::env(GATES_VERILOG)
