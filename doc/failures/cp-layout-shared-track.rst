Pump layout: one drain track for both mirror rows
=================================================

**Failing case.** With the two rows of each output mirror turned to face each other, so that their drains could share one track, the extracted wiring of pu rose from 53 to 61 fF and that of nb from 71 to 79 fF (build/layout2/r7). Sharing the pu track of the channel between the up switches and the up mirror as well gave a V2.a and a V2.b error at (94.302, 291.61) (build/layout2/r8).

**Cause.** A shared track has to sit between the tracks wanted from below and those wanted from above, so every drop to it crosses the whole of one group, and the drops ran longer beside other nets than the second track had cost. Where two rows had a terminal of the same net at the same place, the two Via2 cuts on the shared track overlapped.

**Fix.** Each channel keeps one group of tracks for the row below and one for the row above, with the fast nets nearest their row, and the two tracks of a net are joined by a spine. The next run was clean, with pu at 56.5 fF and nb at 71.3 fF (build/layout2/r9).
