export DESIGN_NAME = daltrim_ctrl
export PLATFORM    = ihp-sg13g2

DALTRIM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
DALTRIM_ROOT := $(abspath $(DALTRIM_FLOW)/..)
KIT_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES      = $(DALTRIM_ROOT)/rtl/daltrim_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DALTRIM_FLOW)/constraint.sdc

# the flow drops SDC_FILE before the tree is built, so the post-CTS step reads this
export DALTRIM_SDC_FILE   = $(DALTRIM_FLOW)/constraint.sdc

# kit liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan
# the outputs drive the analog blocks' buffers beside the macro, so the ports are not buffered again
export DONT_BUFFER_PORTS = 1
# the TopMetal ring wants a core of about 100 um, which leaves the cells near 40%
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.45
export MAKE_TRACKS   = $(DALTRIM_FLOW)/make_tracks.tcl

# clock tree, with timing repair after the tree against port budgets that follow it
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DALTRIM_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# routing
export FASTROUTE_TCL = $(DALTRIM_FLOW)/fastroute.tcl

# decap cells break rule M1.b, so fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
