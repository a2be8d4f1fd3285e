Flow: sequencer decisions on the product in one cycle
=====================================================

**Failing case.** With the serial multiply, the sequencer still missed setup at the slow Liberty corner (build/flow_h/run1). OpenSTA on that run's 4_cts.odb, with placement parasitics, gave -1.42 ns at ``band_count``, -1.23 ns at ``band``, -1.19 ns at ``rc_best`` and -1.01 ns at ``cal_fail``. The repair after the clock tree counted 223 failing endpoints, the modulator's among them.

**Cause.** Each decision read the product through several adders in the same cycle. In S_BAND_PICK the channel word (two adders from ``nint`` and ``frac``) was shifted and subtracted from the product, the difference was negated for its magnitude and then compared with the last band's. In S_RC_PICK the distance to the nominal ramp took a 48-bit comparison and subtraction ahead of the comparison with the best code, and in S_KVCO_CALC the sum of the gain terms was tested for its sign and zero.

**Fix.** The channel word and ``nint_modulus`` are registered. The values that the states compare (the band error's sign and magnitude, the ramp error, the lock range checks and the sign of the gain sum) are registered from the product on every cycle, and each state waits for ``product_ready``, which rises one cycle after the product is complete. The ramp error is held in 28 bits, because ramp products stay below 65535 x 1220. The worst setup slack after the clock tree rose to +0.21 ns (build/flow_h/try2, the same flow stopped after the clock tree), on the chord choice in S_KVCO_CALC.
