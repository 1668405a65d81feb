FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = aw_modectl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/aw_modectl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
# The platform takes ABC's clock period from the SDC with a pattern that
# misses this SDC's create_clock, so the period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
# The kit's own Liberty, a later revision than the platform's copy.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core holds a handful of cells, inside a power ring of our own.
export DIE_AREA = 0 0 26.88 22.68
export CORE_AREA = 3.36 3.78 23.52 18.9
export PLACE_DENSITY = 0.4
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# ROUTING
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Plain fill without decap cells, so that the SPICE netlist holds only the
# logic.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
