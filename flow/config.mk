export DESIGN_NAME = lna_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/lna_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan: 35 cells (720 um2) in a 40 um core; the stock grid's TopMetal1 straps need a core of 100 um
# or more, so the block has its own grid (pdn.tcl) on Metal1, Metal4 and Metal5
export DIE_AREA      = 0 0 56 56
export CORE_AREA     = 8 8 48 48
export PLACE_DENSITY = 0.5
export PDN_TCL       = $(FLOW_DIR)/pdn.tcl

# Liberty's fanout limit of 8 holds on the clock net too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
