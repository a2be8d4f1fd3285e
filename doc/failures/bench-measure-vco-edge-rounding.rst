vco bench: edge times rounded by meas
=====================================

**Failing case.** The known-answer deck of the vco measure, set near the typical bench (f0 = 3.0 GHz, spacing = 17 MHz, gain0 = 50 MHz/V, gainstep = 1.5 MHz/V, so gains of 50 to 96.5 MHz/V), read kvco_min_mhz_v = 47.62 against 50.00 and overlap_pct = 73.85 against 74.50. Single points of the band table were up to 0.37 MHz off.

**Cause.** ngspice keeps the result of a meas to 7 significant digits, whatever numdgt is set to. The vco measure takes absolute edge times, and after 100 ns of the transient these are rounded to 0.1 ps. A two-cycle frequency of about 0.67 ns then carries up to 150 ppm (0.45 MHz at 3 GHz), which is 4.5 MHz/V in a gain taken over 0.1 V. The 0.30 V point has a second error: its three cycles start 1 ns before the ramp, so the last edge can fall after the ramp has started and the point reads up to 0.2 MHz high.

**Fix.** Each edge is measured from its window's start with a TRIG AT and TARG pair, which keeps 7 digits of the offset rather than of the absolute time, and the 0.30 V edges start 2 ns before the ramp, so all three cycles fall on the dwell. The same case deck then reads 49.91 and 96.55 MHz/V for 50.0 and 96.5, an overlap of 74.55 %, and every point within 0.02 MHz, and the case deck of the tests reads 299.98 MHz/V for 300 (tests/test_bench_measures.py, gains held to 0.3 %).
