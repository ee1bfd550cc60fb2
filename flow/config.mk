export DESIGN_NAME = spelf_ctrl
export PLATFORM    = ihp-sg13g2

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR := $(abspath $(DESIGN_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/spelf_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast library corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.15

# floorplan
export DIE_AREA = 0 0 98.88 98.28
export CORE_AREA = 19.2 18.9 79.68 79.38
export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl
export PLACE_DENSITY = 0.5

# Tracks are set on the cells' grid because the platform's own tracks miss it and slow the router.
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
