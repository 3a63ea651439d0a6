# ORFS design configuration of misabref_tac on sg13g2_stdcell
TAC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = misabref_tac
export DESIGN_NICKNAME = misabref_tac
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TAC_FLOW_DIR)/../misabref_tac.sv
export SDC_FILE = $(TAC_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# A fixed floorplan, because a core sized from the cell count can be too narrow for the
# stock grid's TopMetal straps (PDN-0185).
export DIE_AREA = 0 0 94 94
export CORE_AREA = 17.5 17.5 76.5 76.5
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stock flow repairs timing before the SDC sees the built tree, so that repair is
# skipped and done again in post_cts.tcl, which reads the SDC under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TAC_FLOW_DIR)/post_cts.tcl
export TAC_SDC_FILE = $(SDC_FILE)

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(TAC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TAC_FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 7
export NUM_CORES = 2
