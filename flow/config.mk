# ----------------------------------------------------------------------------
# config.mk  stiquad logic in the stock flow for ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = stiquad_logic
export DESIGN_NICKNAME = stiquad_logic
export PLATFORM        = ihp-sg13g2

# Design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/, sync_bits.sv reset_sync.sv edge_counter.sv \
                              divider.sv lock_detect.sv stiquad_seq.sv stiquad_regs.sv \
                              hk_mash.sv pword.sv stiquad_logic.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Corners and repair
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Repair after the clock tree is capped (cts_repair.tcl), so a path that
# can't close does not hold the run for many minutes
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/cts_repair.tcl

# Floorplan and placement. A density of 0.60 left the detailed router
# thousands of shorts on Metal2 in its first pass, so cells are spread.
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.50
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl

# One site of padding each side of a cell gives the detailed router room
# for pin access. Its first pass starts with 2274 violations, not 3737, and
# the flow takes some half the CPU.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing is left to the repair after the clock tree and after global
# routing, so global placement runs without its timing mode. The routed
# wire was some 20 % longer in the one run made so.
export GPL_TIMING_DRIVEN = 0

# Clock tree: the Liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing. The detailed router finds its own pin access, so the stock
# pass before global routing is skipped (grt_pin_access.tcl).
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/grt_pin_access.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2

# Finish: corner slacks, no drop analysis, and no metric reports, which
# no figure reads
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
export SKIP_REPORT_METRICS   = 1
export PWR_NETS_VOLTAGES     =
export GND_NETS_VOLTAGES     =
