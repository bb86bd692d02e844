export DESIGN_NAME = clkready
export PLATFORM = sky130hd

export VERILOG_FILES = $(XO16M_ROOT)/rtl/clkready.sv
export SDC_FILE = $(XO16M_ROOT)/flow/clkready.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners. The slow library (1.60 V, 100 C) lies beyond the supply and temperature range.
# The kit has no fast library above 1.95 V, so the top of the range (1.98 V) is timed at 1.95 V.
export CORNERS = slow fast
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6
