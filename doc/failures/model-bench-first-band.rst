Model bench: first band read before the oscillator settled
==========================================================

**Failing case.** At the slow corner the fit was refused because a tuning curve fell with vctrl. Band 31, the first of the run, read 3.3263 GHz at 0.6 V and then 3.3337 GHz at 0.3 V, while band 30 read 3.3207 GHz at 0.3 V. The unmeasured low bands, extrapolated with a band step taken point by point, inherited that shape, and band 0 fell from 0.3 to 0.4 V.

**Cause.** The run started measuring 3 ns after the operating point, before the tank and the varactor bias had settled. The vco bench waits 6 ns before its first band.

**Fix.** Each oscillator run holds the first band and voltage for 6 ns before the first step, and bands outside the measured ones are the nearest measured curve moved by one mean band step. Band 31 at the slow corner then read 3.3615 GHz at vfrc_mid in both steps of the probe.
