export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(SEQUENCER_DIR)/../../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core corners sit on multiples of the site width (0.48) and the row
# height (3.78), so the floorplan does not move them and the cell pins stay on
# the tracks below.
export DIE_AREA = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.5

# tracks and global routing
# The platform tracks are off the cell grid, and MAKE_TRACKS can only name a
# file, so the tracks script is written into the work folder on each parse.
SEQUENCER_TRACKS := $(abspath $(or $(WORK_HOME),.))/sequencer_tracks.tcl
define SEQUENCER_TRACKS_TCL
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $$layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
endef
$(shell mkdir -p $(dir $(SEQUENCER_TRACKS)))
$(file >$(SEQUENCER_TRACKS),$(SEQUENCER_TRACKS_TCL))
export MAKE_TRACKS = $(SEQUENCER_TRACKS)

# An empty FASTROUTE_TCL makes the flow apply ROUTING_LAYER_ADJUSTMENT in
# place of the platform script and its 0.05.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# The Liberty fanout limit of 8 applies to the clock buffers as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
