Flow: detailed routing too slow for the bench
=============================================

**Failing case.** The flow bench (``signoff sim signoff/stiquad.toml flow --out build/flow/run2``) hit its limit of 45 minutes in detailed routing, halfway through the router's first iteration, so it printed no figure.

**Cause.** The logic maps to 17,777 cells (239,311 um2 after synthesis) on a core of 596,000 um2, and the flow has two threads. Synthesis took 4.4 minutes, placement 5.4, the clock tree with its capped repair 5.7 and global routing 7.8, of which pin access took 5.8. Detailed routing spent another 4.9 minutes on pin access and reached 50 % of its first iteration after 12.7 minutes, with 1164 violations open at that point.

**Fix.** The serial multiply and divider cut synthesis to 12,017 cells (192,155 um2), and the flow runs on three threads. Placement density is 0.50, and global routing holds back 60 % of Metal2 and 50 % of Metal3 for pin access (30 % on the other layers), which moves vertical routes up to Metal4. The detailed router's first pass then ended with 2,805 violations, against 4,070 at a density of 0.60 with the old adjustment (build/flow_h/run2, stopped in its fourth pass). The run in build/flow_h/run6 took 1488 s: synthesis 40 s, floorplan and placement 2.2 minutes, the clock tree with its repair 35 s, global routing with its repair 3.2 minutes, detailed routing 16.6 minutes (four passes to no violation) and the final report 50 s. The bench limit is 50 minutes.
