Pump layout: off-grid contacts and pSD notches
==============================================

**Failing case.** The first DRC run of build/gds/cp.gds (build/layout/drc1) found 1664 off-grid contacts, 300 ContBar errors (CntB.a1, CntB.b, CntB.b2, CntB.h1) and 163 pSD spacing errors (pSD.b, 0.31 um).

**Cause.** The contacts of each strip were centred by halving the spare length, which put their corners 2.5 nm off the 5 nm grid. Rounded to the 1 nm database unit, the squares became 0.159 by 0.161 um, and the deck took every one of them for a contact bar. The pSD errors came from drawing the implant around each PMOS finger, which left 0.09 um gaps between neighbouring fingers.

**Fix.** Contact positions are snapped to the 5 nm grid, and each PMOS row gets one pSD rectangle over all its fingers. The next run was clean (build/layout/drc2).
