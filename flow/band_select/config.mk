# OpenROAD flow settings for the band-select logic on ihp-sg13g2

export BAND_SELECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export BAND_SELECT_SDC := $(BAND_SELECT_DIR)/band_select.sdc
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = band_select
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(BAND_SELECT_DIR)/../../rtl/band_select.sv
export SDC_FILE = $(BAND_SELECT_SDC)
export SYNTH_HDL_FRONTEND = slang

# Repeatable runs on one core
export NUM_CORES = 1
export OR_SEED = 7

# Both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Synthesis for area, because only the counter's few paths run at f0/4.
# The period is the count clock's, not the reference clock's that the flow
# would take from the SDC.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 1454

# Floorplan
# About half the core is cells. Its corner sits on the 0.48 um site grid in x
# and the 3.78 um row grid in y, with at least 20 um round it for the power ring.
export DIE_AREA = 0 0 220.80 224.28
export CORE_AREA = 20.16 22.68 200.64 204.12
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(BAND_SELECT_DIR)/make_tracks.tcl

# Clock tree
# The Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree
# The SDC is read again once the tree is built, so that the repair sees
# propagated clocks. SDC_FILE is unset by then, hence BAND_SELECT_SDC.
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BAND_SELECT_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(BAND_SELECT_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Nothing reads the stage reports
export SKIP_REPORT_METRICS = 1
