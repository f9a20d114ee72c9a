# dunmerge logic in the stock flow
export DESIGN_NAME = dunmerge_logic
export DESIGN_NICKNAME = dunmerge_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(DUNMERGE_ROOT)/rtl/dunmerge_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DUNMERGE_ROOT)/rtl/flow/dunmerge_logic.sdc

# Slow and fast corners of the specification's supply and temperature
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Pack the cells closer than the default, to shorten the rails' wires
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Build the tree on clk alone, with no non-default rules
# The window latches take no clock from the tree, so no clock buffer enters the
# rail-to-line paths. Repair after the tree stops with ODB-0445 when the tree has
# non-default rules.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -clk_nets clk -no_insertion_delay

# Keep port buffers out of the rail-to-line paths
export DONT_BUFFER_PORTS = 1
