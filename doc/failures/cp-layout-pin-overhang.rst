Pump layout: port pin past the end of its track
===============================================

**Failing case.** The first DRC run after the tracks were cut to the span of their drops (`signoff run signoff/cp.toml --only drc,lvs,pex`, folder build/layout2/r1) found 8 Pin.f_M3 errors, "Min. metal3 enclosure of metal3:pin = 0um", at (35.565, 1.15), (43.125, 10.25), (41.865, 10.9) and 5 more.

**Cause.** Each port label sits on a Metal3 pin box that reached 0.5 um right of the net's first drop. A track used to run on to its spine, so it always covered the box. Once a spine could sit left of the drops, a port with a single drop in its lowest channel had a track that ended 0.3 um past the drop, and the pin stuck out of the metal by 0.2 um.

**Fix.** The pin box spans 0.3 um either side of the drop, which every track covers. The next run was clean (build/layout2/r2).
