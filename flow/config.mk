# nq_sleep on ihp-sg13g2 through the stock flow (flow/run.sh sets FLOW_DIR and the work folders under build/)
export DESIGN_NAME     = nq_sleep
export DESIGN_NICKNAME = nq_sleep
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/nq_sleep.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, both repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The TopMetal stripe pair needs a core of about 54 um; the core margin holds the supply rings.
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack after routing
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
