Loop: a tone near 3 MHz with offset code 2
==========================================

**Failing case.** The typical settling run with pump offset code 2 (8 % of Icp) ended with a -35.6 dBc tone at 2.93 MHz in the oscillator's phase (whole run of 094197f, schematic pump), against at most -40.

**Cause.** Code 2 balances the offset sink with a 0.64 ns up pulse, and the modulator moves the phase error by up to 0.60 ns either side of it, so the error came close to zero, where the pump and PFD deliver 1.6 to 1.8 times Icp of charge (pulse bench, schematic).

**Fix.** Offset code 3 (0.96 ns), the 12 uA that the filter design and the jitter estimate take. On the same deck the phase error stayed within 0.76 to 1.83 ns and the tone fell to -44.3 dBc (build/loop/st/typ_off3, schematic pump). With the drawn pump the tone is -39.6, -33.2 and -38.3 dBc at typical, slow and fast (whole run of c62bb76), listed in signoff/pending.
