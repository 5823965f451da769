# decim_seq on sky130_fd_sc_hd

export DESIGN_NAME = decim_seq
export DESIGN_NICKNAME = decim_seq
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
REPOSITORY := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(addprefix $(REPOSITORY)/rtl/,decim_seq.sv seq_core.sv seq_phases.sv seq_dly.sv seq_buf.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Keep the phase generator as its own module, so that its cells can be taken into SPICE
export SYNTH_HIERARCHICAL = 1
export SYNTH_KEEP_MODULES = seq_phases
export SYNTH_MINIMUM_KEEP_SIZE = 1000000

# Leave output ports on their drivers, because a buffer added there would drive the
# phase line in place of the kept line driver
export SYNTH_INSBUF = 0

# Mark every register keep before synthesis, because equal registers are merged otherwise
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/keep_registers.tcl

export CORE_UTILIZATION = 40

# Slow and fast corners around the operating range of 1.62 to 1.98 V and -40 to 85 C.
# The kit has no view at 1.62 V or 1.98 V, so the slow corner is ss at 1.60 V and 100 C
# and the fast one ff at 1.95 V and -40 C. The 5 % derate in the constraints covers
# the 30 mV left above 1.95 V and the few percent by which ss at -40 C is slower than
# ss at 100 C in some cells (dfrtp_1 by 4 %).
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair timing once the clock tree is built, against the constraints read afresh
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DECIM_SDC = $(SDC_FILE)
export DECIM_FLOW_DIR = $(FLOW_DIR)
export HOLD_SLACK_MARGIN = 0.1

# Pad conb_1 before each legalisation, because it breaks npc.2 beside some cells
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Slack and power of each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
