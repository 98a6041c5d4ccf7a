# ORFS design configuration of the sequencer
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = wq_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/wq_seq.sv
export SDC_FILE = $(FLOW_DIR)wq_seq.sdc

# SDC_FILE is erased after synthesis, so the post-CTS step reads the SDC under this name.
export WQ_SDC_FILE = $(SDC_FILE)

# Liberty from the kit. Synthesis maps at typical, and every later step
# times and repairs the slow and fast corners together.
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan. A smaller core has no room for the kit's TopMetal straps (PDN-0185).
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Clock tree: the Liberty fanout limit of 8 holds on the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair runs once, after the tree, in post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Fillers without decaps, placed before detailed routing (fill.tcl)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl
