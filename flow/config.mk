# Wake-up qualifier on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = xo_qual
export PLATFORM = sky130hd

# Read the RTL as the project's own synthesis does
export VERILOG_FILES = $(PROJECT_DIR)/rtl/xo_qual.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Time and repair at the slow and fast corners
# The fastest view that the kit gives is -40 C and 1.95 V, 30 mV short of the macro's 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fill 30% of the core with cells
export CORE_UTILIZATION = 30

# Leave the ports unbuffered
# Port buffering put a clkdlybuf4s15_1 between the clock gate and CLK_OUT, whose slew
# into the MCU's load was 1.5 ns at the slow corner. The gate's own size 4 drives it.
export DONT_BUFFER_PORTS = 1

# Write the worst slack of each corner beside the final report
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_slack.tcl
