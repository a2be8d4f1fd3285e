# ----------------------------------------------------------------------------
# cts_repair.tcl  setup and hold repair after the clock tree
# ----------------------------------------------------------------------------

# Moves are capped at 250, because the stock repair can spend many minutes
# on a path that it can't close. Hold repair needs far fewer.
repair_timing_helper -max_iterations 250

detailed_placement
check_placement -verbose
