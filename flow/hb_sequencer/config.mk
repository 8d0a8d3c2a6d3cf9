# hb_sequencer flow configuration

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLOW_REPO_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = hb_sequencer
export DESIGN_NICKNAME = hb_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_REPO_ROOT)/rtl/hb_sequencer.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the kit's corners
# Take every view from the kit, whose Liberty is newer than the platform's copy.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# routing grid on the cells' own pitch
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# clock tree
# The kit's Liberty caps fanout at 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b, so fill with fillers alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED ?= 7
