SIGNOFF ?= signoff
NGSPICE ?= ngspice
IVERILOG ?= iverilog
PYTHON ?= python3
MAGIC ?= magic
YOSYS ?= yosys
PYTHON_EXE ?= /opt/eda/bin/python
# signoff/kit_cells.toml is a part of borsar's configuration, not one of its own.
CONFIGS := $(filter-out %.limits.toml signoff/kit_cells.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: all tools rtl gates netlists layout layout-plot sim plots sampling crossings mismatch ripple-gates convergence offcentre standby sine flow test check clean

all: netlists rtl gates layout

# TOOLS
tools:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "missing: PDK_ROOT with sky130A (libs.tech/combined)"; exit 1; }
	@command -v $(NGSPICE) >/dev/null || { echo "missing: ngspice"; exit 1; }
	@command -v $(IVERILOG) >/dev/null && command -v vvp >/dev/null || { echo "missing: iverilog"; exit 1; }
	@ngspice_lib=$$(dirname $$(dirname $$(command -v $(NGSPICE))))/lib/ngspice; \
	  test -f $$ngspice_lib/ivlng.so -a -f $$ngspice_lib/ivlng.vpi || { echo "missing: ngspice ivlng.so and ivlng.vpi in $$ngspice_lib"; exit 1; }; \
	  test -f $$ngspice_lib/libvvp.so || ldconfig -p | grep -q libvvp || { echo "missing: libvvp (Icarus built with --enable-libvvp)"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "missing: signoff"; exit 1; }
	@command -v $(PYTHON) >/dev/null || { echo "missing: python3"; exit 1; }

# NETLISTS
# Generated netlists are typed out again in build/ and must equal the committed ones.
netlists: | tools
	@rm -rf $(BUILD)/generated && mkdir -p $(BUILD)/generated/spice $(BUILD)/generated/benches
	@cp spice/gen_cdac.py $(BUILD)/generated/spice/
	$(PYTHON) $(BUILD)/generated/spice/gen_cdac.py
	cmp spice/cdac.spice $(BUILD)/generated/spice/cdac.spice
	cmp spice/driver.spice $(BUILD)/generated/spice/driver.spice
	$(PYTHON) benches/gen_ripple.py > $(BUILD)/generated/benches/ripple_supply.inc
	cmp benches/ripple_supply.inc $(BUILD)/generated/benches/ripple_supply.inc

# LAYOUT
# One Magic script a cell, each writing build/layout/CELL.gds. Magic exits 0 even when the
# script stops on an error, so the GDS is removed first and must reappear.
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGIC_RUN = $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(foreach cell,$(LAYOUT_CELLS),layout-$(cell))

layout-%: | tools
	@command -v $(MAGIC) >/dev/null || { echo "missing: magic"; exit 1; }
	@rm -f $(BUILD)/layout/$*.gds && mkdir -p $(BUILD)/layout
	$(MAGIC_RUN) layout/$*.tcl < /dev/null > $(BUILD)/layout/$*.magic.log 2>&1
	@test -s $(BUILD)/layout/$*.gds || { tail -n 20 $(BUILD)/layout/$*.magic.log; echo "layout: no GDS written for $*"; exit 1; }

layout-plot: layout
	@for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# CONTROL
rtl: $(BUILD)/rtl/control.vvp

$(BUILD)/rtl/control.vvp: rtl/clock_gate.sv rtl/control.sv | tools
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# CONTROL AS KIT CELLS
# The power, standby and ripple-gates benches simulate build/gates/control.spice, the
# synthesised control as a subcircuit of sky130_fd_sc_hd cells. signoff/kit_cells.toml,
# which has signoff extract each of those cells from the kit's layout, is typed out
# again and must equal the committed one.
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
gates: $(BUILD)/gates/control.spice $(BUILD)/gates/kit_cells.toml
	@cmp signoff/kit_cells.toml $(BUILD)/gates/kit_cells.toml || \
	  { echo "gates: the control uses other kit cells than signoff/kit_cells.toml lists; see $(BUILD)/gates/kit_cells.toml"; exit 1; }

$(BUILD)/gates/control.v: rtl/clock_gate.sv rtl/control.sv scripts/synth_control.tcl | tools
	@command -v $(YOSYS) >/dev/null || { echo "missing: yosys"; exit 1; }
	@mkdir -p $(dir $@)
	TMPDIR=/tmp LIBERTY=$(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib GATES_VERILOG=$@ \
	  $(YOSYS) -q -l $(BUILD)/gates/yosys.log -c scripts/synth_control.tcl

$(BUILD)/gates/control.spice $(BUILD)/gates/kit_cells.toml &: $(BUILD)/gates/control.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $(BUILD)/gates/control.spice $(BUILD)/gates/kit_cells.toml \
	  | tee $(BUILD)/gates/cells.txt

# MAIN JOB
sim: netlists rtl layout
	$(SIGNOFF) sim signoff/borsar.toml dc --corner tt
	@$(PYTHON) scripts/dc_table.py $(BUILD)/signoff/borsar.sim.dc/spec/dc/tt/run.log

# WAVEFORM PLOT
plots: netlists rtl layout
	$(SIGNOFF) sim signoff/borsar.toml waveform --corner tt
	$(PYTHON) scripts/plot_frame.py $(BUILD)/signoff/borsar.sim.waveform/spec/waveform/tt/frames.txt \
	  doc/plots/frames_tt.png "borsar at tt, extracted array: reset frame, then inputs 988 and 330 (waveform bench)"

# MODEL SPECTRUM AND LINEARITY
# The model bench runs at ff_hot, its worst corner, and the ramp reuses that run's parameters.
LINEARITY_CORNER ?= ff_hot
linearity: netlists rtl layout
	rm -rf $(BUILD)/model.$(LINEARITY_CORNER)
	$(SIGNOFF) sim signoff/borsar.toml model --corner $(LINEARITY_CORNER) --out $(BUILD)/model.$(LINEARITY_CORNER)
	$(PYTHON) scripts/plot_spectrum.py $(BUILD)/model.$(LINEARITY_CORNER)/spec/model/$(LINEARITY_CORNER)/sine_record.txt \
	  doc/plots/spectrum_$(LINEARITY_CORNER).png --title "borsar model at $(LINEARITY_CORNER) (model bench, extracted array), comparator noise an estimate from .noise"
	$(PYTHON) scripts/model_ramp.py $(BUILD)/model.$(LINEARITY_CORNER)/spec/model/$(LINEARITY_CORNER)/parameters.txt \
	  $(BUILD)/ramp.$(LINEARITY_CORNER) --per-code 64 --plot doc/plots/linearity_$(LINEARITY_CORNER).png \
	  --title "borsar model at $(LINEARITY_CORNER): 64 ramp samples a code, parameters from the model bench run"

# NOISE BUDGET FROM THE MODEL BENCH AT EACH CORNER
noise-budget: netlists rtl layout
	@echo tt ss_cold ff_hot | tr " " "\n" | xargs -P 3 -I{} sh -c \
	  'rm -rf $(BUILD)/model.{}; $(SIGNOFF) sim signoff/borsar.toml model --corner {} --out $(BUILD)/model.{} > $(BUILD)/model.{}.log 2>&1 \
	    || { cat $(BUILD)/model.{}.log; exit 1; }'
	$(PYTHON) scripts/noise_budget.py $(foreach corner,tt ss_cold ff_hot,$(corner)=$(BUILD)/model.$(corner)/spec/model/$(corner)/parameters.txt) \
	  --folder $(BUILD)/noise_budget

# SAMPLING RUN, REVIEW FINDING 1
sampling: netlists rtl layout
	$(SIGNOFF) sim signoff/borsar.toml sampling --corner tt
	$(SIGNOFF) sim signoff/borsar.toml sampling --corner ss_cold

# CROSSINGS, OUTSIDE CI
# A run is BENCH:NAME:CORNER[:KEY=VALUE...], each KEY=VALUE passed as --at. Every run has its own
# folder under build/crossings, so they may run side by side.
CROSSING_RUNS := \
  ss_cold:ss_cold \
  ff_hot_1v62:ff_hot:vdd=1.62 \
  ss_hot_1v62:ss_cold:temp=85 \
  ss_passives_low:ss_passives_low \
  ff_passives_high:ff_passives_high
COMPARATOR_RUNS := sf_cold:sf_cold sf_hot:sf_hot fs_cold:fs_cold fs_hot:fs_hot \
  sf_cold_1v98:sf_cold:vdd=1.98 sf_hot_1v98:sf_hot:vdd=1.98 fs_cold_1v98:fs_cold:vdd=1.98 fs_hot_1v98:fs_hot:vdd=1.98
JOBS ?= 4

crossings: netlists rtl layout
	@rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	@{ for run in $(CROSSING_RUNS); do for bench in comparator array sampling dc tracking; do echo "$$bench:$$run"; done; done; \
	   for run in $(COMPARATOR_RUNS); do echo "comparator:$$run"; echo "tracking:$$run"; done; } | \
	  xargs -P $(JOBS) -I{} sh -c 'set -- $$(echo "{}" | tr ":" " "); bench=$$1; name=$$2; corner=$$3; shift 3; \
	    options=""; for item in "$$@"; do options="$$options --at $$item"; done; \
	    $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner $$options --out $(BUILD)/crossings/$$bench.$$name \
	    > $(BUILD)/crossings/$$bench.$$name.log 2>&1; echo "$$bench $$name: $$(grep -E "^(row|tracking )" $(BUILD)/crossings/$$bench.$$name.log | tr "\n" " ")"'
	$(PYTHON) scripts/crossings_table.py $(BUILD)/crossings > $(BUILD)/crossings/tables.rst

# WHOLE-CONVERTER MISMATCH, OUTSIDE CI
mismatch: netlists rtl layout
	$(SIGNOFF) sim signoff/borsar.toml dc --corner tt --samples 5 --out $(BUILD)/mismatch.tt
	$(SIGNOFF) sim signoff/borsar.toml dc --corner ss_cold --samples 5 --out $(BUILD)/mismatch.ss_cold

# RIPPLE WITH THE CONTROL AS KIT CELLS, OUTSIDE CI
ripple-gates: netlists rtl gates layout
	@mkdir -p $(BUILD)/ripple-gates
	@echo tt ss_cold ff_hot | tr " " "\n" | xargs -P 3 -I{} sh -c \
	  '$(SIGNOFF) sim signoff/borsar.toml ripple_gates --corner {} --out $(BUILD)/ripple-gates/{} \
	    > $(BUILD)/ripple-gates/{}.log 2>&1; echo "ripple_gates {}: $$(grep "code_shift_lsb" $(BUILD)/ripple-gates/{}.log | tr "\n" " ")"'

# OFF-CENTRE INPUTS AT THE CARRIES, OUTSIDE CI
OFFCENTRE_RUNS := tt:tt ff_hot:ff_hot ff_hot_1v62:ff_hot:vdd=1.62
offcentre: netlists rtl layout
	@mkdir -p $(BUILD)/offcentre
	@echo $(OFFCENTRE_RUNS) | tr " " "\n" | xargs -P 3 -I{} sh -c 'set -- $$(echo "{}" | tr ":" " "); \
	    name=$$1; corner=$$2; shift 2; options=""; for item in "$$@"; do options="$$options --at $$item"; done; \
	    $(SIGNOFF) sim signoff/borsar.toml offcentre --corner $$corner $$options --out $(BUILD)/offcentre/$$name \
	    > $(BUILD)/offcentre/$$name.log 2>&1 || { cat $(BUILD)/offcentre/$$name.log; exit 1; }; echo "offcentre $$name: $$(grep "error_lsb" $(BUILD)/offcentre/$$name.log)"'

# KIT-CELL CONVERGENCE, OUTSIDE CI
# The power and standby decks again at half their maximum step and reltol. Each
# pair must give the same codes and supply currents within 1 %.
convergence: netlists rtl gates layout
	@mkdir -p $(BUILD)/convergence
	@echo power power_half standby standby_half | tr " " "\n" | xargs -P 4 -I{} sh -c \
	  '$(SIGNOFF) sim signoff/borsar.toml {} --corner tt --out $(BUILD)/convergence/{} \
	    > $(BUILD)/convergence/{}.log 2>&1 || { cat $(BUILD)/convergence/{}.log; exit 1; }; echo "{}: $$(grep -E "_ua =|error_lsb" $(BUILD)/convergence/{}/spec/{}/tt/run.log | tr "\n" " ")"'

# STANDBY CURRENT AT TT AND FF_HOT, OUTSIDE CI
standby: netlists rtl gates layout
	@mkdir -p $(BUILD)/standby
	@echo tt ff_hot | tr " " "\n" | xargs -P 2 -I{} sh -c \
	  '$(SIGNOFF) sim signoff/borsar.toml standby --corner {} --out $(BUILD)/standby/{} \
	    > $(BUILD)/standby/{}.log 2>&1 || { cat $(BUILD)/standby/{}.log; exit 1; }; echo "standby {}: $$(grep -E "_ua =" $(BUILD)/standby/{}/spec/standby/{}/run.log | tr "\n" " ")"'

# COHERENT SINE NEAR FS/2, OUTSIDE CI
# The sine bench at every run side by side, then the model bench at the same runs, and the two
# records of each run measured by a sine fit. A run is NAME:CORNER[:KEY=VALUE...], each KEY=VALUE
# passed as --at. SINE_JOB is called with the bench and the prefix of its folders under build/sine.
SINE_RUNS := tt:tt ss_cold:ss_cold ff_hot:ff_hot ff_hot_1v62:ff_hot:vdd=1.62
SINE_JOB = set -- $$(echo "{}" | tr ":" " "); name=$$1; corner=$$2; shift 2; \
  options=""; for item in "$$@"; do options="$$options --at $$item"; done; out=$(BUILD)/sine/$(2)$$name; \
  $(SIGNOFF) sim signoff/borsar.toml $(1) --corner $$corner $$options --out $$out > $$out.log 2>&1 \
  || { cat $$out.log; exit 1; }

sine: netlists rtl layout
	@mkdir -p $(BUILD)/sine
	@echo $(SINE_RUNS) | tr " " "\n" | xargs -P 4 -I{} sh -c '$(call SINE_JOB,sine,)'
	@echo $(SINE_RUNS) | tr " " "\n" | xargs -P 4 -I{} sh -c '$(call SINE_JOB,model,model.)'
	@status=0; for run in $(SINE_RUNS); do name=$${run%%:*}; \
	  $(PYTHON) scripts/sine_table.py $$name $(BUILD)/sine/$$name --model $(BUILD)/sine/model.$$name || status=1; \
	done; exit $$status
	$(PYTHON) scripts/plot_sndr_frequency.py \
	  $(foreach run,$(SINE_RUNS),$(firstword $(subst :, ,$(run)))=$(BUILD)/sine/model.$(firstword $(subst :, ,$(run)))/spec/model/$(word 2,$(subst :, ,$(run)))) \
	  $(foreach run,$(SINE_RUNS),--converter $(firstword $(subst :, ,$(run)))=$(BUILD)/sine/$(firstword $(subst :, ,$(run)))) \
	  --work $(BUILD)/sine/frequency --plot doc/plots/sndr_frequency.png

# CONTROL FLOW, OUTSIDE SIGNOFF
flow:
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "missing: FLOW_HOME with OpenROAD-flow-scripts"; exit 1; }
	bash flow/run_flow.sh

# TESTS
test: netlists rtl gates
	bash tests/run_control.sh
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# The configurations run side by side, and their logs are printed in turn.
check: test layout
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f $(BUILD)/$$name.signoff.code; \
	  { $(SIGNOFF) run $$config > $(BUILD)/$$name.signoff.log 2>&1; echo $$? > $(BUILD)/$$name.signoff.code; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(BUILD)/$$name.signoff.log; \
	  code=$$(cat $(BUILD)/$$name.signoff.code 2>/dev/null); \
	  last=$$(tail -n 1 $(BUILD)/$$name.signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  test "$$code" = 0 || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
