# PUMOB trim logic flow

PUMOB_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PUMOB_ROOT := $(abspath $(PUMOB_FLOW)/..)

export DESIGN_NAME = pumob_ctrl
export DESIGN_NICKNAME = pumob_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PUMOB_ROOT)/rtl/pumob_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PUMOB_FLOW)/pumob_ctrl.sdc

# Time both ends of the logic supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The kit's power ring needs a core of at least 100 um with 20 um around it. The core
# corners sit on the site grid (0.48 um by 3.78 um), so the floorplan does not shrink it.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.3

# Clock tree
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The hook puts the tracks on the cell grid. Leaving FASTROUTE_TCL empty keeps the
# kit's script out, so the adjustment below takes effect.
export MAKE_TRACKS = $(PUMOB_FLOW)/pumob_ctrl_tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill with plain filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repeatable run
export OR_SEED = 42
export NUM_CORES = 2
