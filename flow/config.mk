OCOVA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = tgc_ramp
export DESIGN_NICKNAME = tgc_ramp
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(OCOVA_FLOW)/../rtl/tgc_ramp.sv
export SDC_FILE           = $(OCOVA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both
# repaired; hold repaired to a margin so the fast corner keeps positive slack after routing
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a small block: about 370 flip-flops
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# the Liberty's fanout limit of 8 binds the clock tree too (signoff help closing)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 in x, 0.42 in y) and a layer adjustment of 0.3
export MAKE_TRACKS   = $(OCOVA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(OCOVA_FLOW)/fastroute.tcl

# fill cells alone: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst setup and hold slack at each corner, into the final report's log
export POST_FINAL_REPORT_TCL = $(OCOVA_FLOW)/report_corners.tcl
