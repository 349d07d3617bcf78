export DESIGN_NAME = matramp_ctrl
export PLATFORM    = sky130hd

MATRAMP_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
MATRAMP_ROOT := $(abspath $(MATRAMP_FLOW)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(MATRAMP_ROOT)/rtl/matramp_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MATRAMP_FLOW)/matramp_ctrl.sdc

# the flow repairs at both extremes, not at the platform's typical library
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Eight threads took three times the CPU time of two on this block and no
# less wall time, so the flow keeps to two.
export NUM_CORES ?= 2

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The port delays follow the clock tree, so the SDC is read again once the
# tree is built and timing is repaired there rather than in the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MATRAMP_FLOW)/post_cts.tcl
export MATRAMP_SDC  = $(SDC_FILE)
