VCO: band steps alternating between 12 and 16 MHz
=================================================

**Failing case.** At the typical corner the steps where only bit 0 changes were 12.0 MHz and the steps with a carry were 14.5 to 20 MHz.

**Cause.** The junctions of the smallest switch are a larger share of its capacitor, so the LSB removed about 10 % less than half of bit 1.

**Fix.** The LSB capacitor is drawn 10 % over its binary size (6.1 um square, 5.25 um square since the coil grew to 1.35 nH).
