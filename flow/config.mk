# PATHS
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = jda_gain_control
export DESIGN_NICKNAME = jda_gain_control
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ROOT_DIR)/rtl/jda_gain_control.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit's Liberty files, which the timing after the flow reads as well, in
# place of the platform's older copies
export TYP_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of at least 100 um, 20 um inside the die, so the
# core is far larger than the logic needs. Its corners lie on the site and row
# grid (0.48 um by 3.78 um).
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20.16 22.68 124.80 124.74
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 42

# FILL
# Decap cells break the kit's M1.b rule, so only plain fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
