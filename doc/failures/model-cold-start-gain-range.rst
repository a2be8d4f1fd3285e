Model: cold start fails on two channels with too little oscillator gain
=======================================================================

**Failing case.** From power-up the logic ended in cal_fail with cause 5 (gain out of range) on 3.205 GHz (band 10) and 3.220 GHz (band 11), and locked on the other 33 channels of the grid (model bench, typical fit, logic testbench around the model, run before the last changes to the coil and oscillator).

**Cause.** The band search picks the band whose count at vfrc_mid lies nearest the channel, so the lock point can sit up to half a band step above it. On these two channels it lies near 0.68 V, where the typical tuning curves flatten: the gain falls from about 70 MHz/V between 0.6 and 0.7 V to about 40 MHz/V between 0.7 and 0.8 V. The logic reads the gain at the lock point from its three counts, and no pump trim up to 143.75 uA reaches the nominal product of 100 uA at 80 MHz/V, so calibration stops.

**Fix.** None in the model or the logic. The oscillator's gain over 0.45 to 0.75 V is below the 60 MHz/V of its budget, which is the oscillator's to mend. After the coil and oscillator changed, every band moved about 40 MHz lower and the typical run locked on all 35 channels, but the flat top of each band remains, so a corner whose lock points fall near 0.7 V can fail the same way.
