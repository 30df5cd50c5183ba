# Scan sequencer in the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = amux_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/amux_seq.sv $(PROJECT_DIR)/rtl/amux_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/amux_seq.sdc
export SEQ_SDC = $(SDC_FILE)

# Keep the binary phase counter, as the project's own synthesis does
export SYNTH_ARGS = -nofsm

# Repair at the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree with the ports budgeted against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Leave out the clock tree
# Four flip-flops and two clock gates on short wires take the clock straight
# from the pin, and each gate drives its own few flip-flops, so no buffer
# toggles on the 50 MHz clock (the tree builder puts a root and two leaf
# buffers on every clock net, however few its sinks).
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl

# Skip the stock metric reports
# Their full clock expansion of register-to-register paths does not finish
# through the OR clock gates; seq_flow times the routed design itself.
export SKIP_REPORT_METRICS = 1

# Leave the outputs on their flip-flops
# The clock generator's pin loads are sized for the kick of the sequencer's own
# dfrtp_1 outputs, and the stock port buffer is a delay cell that gives trk_req
# a 1.1 ns edge at the slow corner.
export BUFFER_PORTS_ARGS = -inputs

# Floorplan
export IO_CONSTRAINTS = $(FLOW_DIR)/amux_seq_pins.tcl
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Threads
export NUM_CORES = 2
