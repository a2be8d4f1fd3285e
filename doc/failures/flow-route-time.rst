Flow: detailed routing too slow for the bench
=============================================

**Failing case.** The flow bench (``signoff sim signoff/stiquad.toml flow --out build/flow/run2``) hit its limit of 45 minutes in detailed routing, halfway through the router's first iteration, so it printed no figure.

**Cause.** The logic maps to 17,777 cells (239,311 um2 after synthesis) on a core of 596,000 um2, and the flow has two threads. Synthesis took 4.4 minutes, placement 5.4, the clock tree with its capped repair 5.7 and global routing 7.8, of which pin access took 5.8. Detailed routing spent another 4.9 minutes on pin access and reached 50 % of its first iteration after 12.7 minutes, with 1164 violations open at that point.

**Fix.** Open. The bench limit is raised to 90 minutes, which is an estimate, because no run has finished yet. The cell count comes mostly from the 1,600 registers, the multiplier and the 48-bit divider, so a smaller sequencer would shorten every step.
