# ----------------------------------------------------------------------------
# cts_repair.tcl  setup and hold repair after the clock tree
# ----------------------------------------------------------------------------

# The stock repair made over 800 moves in some 14 minutes on the multiplier
# path and stayed near -3.8 ns, so the moves are capped at 250. Hold repair
# needs far fewer.
repair_timing_helper -max_iterations 250

detailed_placement
check_placement -verbose
