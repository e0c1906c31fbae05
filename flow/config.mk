export KINRX_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = kinrx_ctrl
export DESIGN_NICKNAME = kinrx_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KINRX_ROOT)/rtl/kinrx_ctrl.sv
export SDC_FILE = $(KINRX_ROOT)/flow/kinrx_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# One thread, because the flow shares the machine with the simulations.
export NUM_CORES = 1

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5

# ROUTING
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get the cells' pitches.
export MAKE_TRACKS = $(KINRX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KINRX_ROOT)/flow/fastroute.tcl

# Decap cells stay out of the fill, which the flow adds after routing, where they are not DRC clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
