vco: lowest band above 3.20 GHz at the fast corner
==================================================

**Failing case.** At the fast corner (bcs capacitors, -40 C) the lowest band at 0.30 V runs at 3.2015 GHz, so row range_low misses by 1.5 MHz.

**Cause.** The fixed tank capacitor of 1.90 pF centres the bank for typical capacitors. The 10 % drop of cap_cmim at bcs lifts the whole bank.

**Attempt.** A 1.93 pF fixed capacitor was tried. At the slow corner the oscillator then failed to start in one band, and the bench stopped on a failed frequency measure, so the change was withdrawn.

**Fix.** The tank was rebuilt around a 1.35 nH coil (see the note on the control port), which raises the tank resistance by about 1.5, and the core has two Nx=2 devices a side, which halves the emitter degeneration. The fixed capacitor (1.35 pF) and the bank were then set for 3.18 to 3.38 GHz at every corner. The vco bench (schematic) gives the figures below, and every band oscillates at the slow corner with at least 0.26 V of differential amplitude.

The table gives the range at each corner.

======== ============ ============= ==============
Corner   f_low (GHz)  f_high (GHz)  overlap (%)
======== ============ ============= ==============
typical  3.0093       3.5427        102.7
slow     2.8689       3.3804        83.2
fast     3.1672       3.7137        95.5
======== ============ ============= ==============

Note that the slow corner's top is only 0.4 MHz above 3.38 GHz.
