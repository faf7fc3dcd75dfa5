FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = control
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/clock_gate.sv $(PROJECT_DIR)/rtl/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/control.sdc
export ABC_CLOCK_PERIOD_IN_PS = 40000

# CORNERS
# The kit's Liberty corners nearest the converter's ss_cold and ff_hot corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# PORT BUFFERS
# Left to itself, buffer_ports picks the delay buffer clkdlybuf4s15_1 for every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CLOCK TREE
# CTS takes the clock gate and the latch_clk gate as two macro sinks of clk, and its latency
# balancing delays the second to the insertion delay of the gated registers, so latch_clk would
# trail them by the whole gated tree. The balancing is turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# TIMING REPAIR
# Port budgets follow the clock tree, so repair runs after the SDC is read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROL_SDC = $(SDC_FILE)

# TIE CELL PADDING
# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
