FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM = sky130hd

# the flow's clock_gate maps the rtl latch and AND onto the kit's gate cell
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/clock_gate.v $(PROJECT_DIR)/rtl/sar_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree
# The free-running part of the tree switches while the sequencer is idle, and
# the kit's largest buffers there drew most of the idle current at 1 MHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# timing repair after the tree, with the constraints read again
# SDC_FILE is unset by the clock tree step, so the path goes under a name of its own.
export SEQUENCER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# slack at each corner on the extracted layout
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
