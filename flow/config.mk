export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = mrss_control
export DESIGN_NICKNAME = mrss_control
export PLATFORM = sky130hd
export WORK_HOME = $(PROJECT_DIR)/build/flow

# One bank of the array: 32 columns share one count, its clock gates and the
# drivers of the count bus, as every bank of the sensor will. The shared part's
# power is then split over as many columns as in the array, and the flow stays
# short enough for every CI run.
export COLUMNS = 32

# DESIGN
export VERILOG_FILES = $(PROJECT_DIR)/rtl/mrss_control.sv
export VERILOG_TOP_PARAMS = COLUMNS $(COLUMNS)
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Latency balancing put a chain of 16x delay buffers ahead of the ungated
# sinks, which drew over a quarter of the block's power, so it is left out and hold
# is repaired on the data paths instead. Small buffers suit the light loads.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -no_insertion_delay -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
