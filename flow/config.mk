# FIGDUO controller flow settings

export DESIGN_NAME = figduo_ctrl
export DESIGN_NICKNAME = figduo_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../logic/figduo_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs a core of about 100 um, far more than the cells take.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty limits fanout to 8, and that binds the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Keep CTS from adding dummy loads. Their outputs drive no net, so OpenSTA counts them as drivers
# without parasitics and the corner timing stops. CTS_ARGS replaces the stock arguments whole.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -dont_use_dummy_load

# Route and finish
# Decap cells break the kit's M1.b rule, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
