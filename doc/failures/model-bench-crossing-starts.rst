Model bench: no run to the end at the crossings
===============================================

**Failing case.** make crossing-model stopped at both crossings. At slow_cold the pulse run of the PFD and pump into the filter found no operating point ("Transient op failed, timestep too small", trouble in xq_vco, the temperature limiting function given NaN). At fast_hot_low the oscillator probe stopped 9.1 ns into its transient on the core pair's HBT (xvco.xq1a).

**Cause.** With out free on the filter, gmin and source stepping at -40 C fail on the diode-connected HBT receivers of the bias lines. The same deck with out held converges, which is why the pulse bench ran. At fast, 125 C and 1.14 V, trap rings on the core pair in band 31 until its step collapses. Once the pulse run passed, the oscillator's start-up run at slow_cold had not settled by 80 ns, because the amplitude still rose by some 3 % every 5 ns.

**Fix.** Nodesets of 0.8 V on the five receiver lines in the pump's decks into the filter. The start-up run is repeated at twice its length, up to three runs, while the amplitude creeps (160 ns at slow_cold). The probe and band runs are repeated with trap's damping factor at 0.45 after a time-step stop, which moved the frequency by 0.25 MHz in the 2 ns before the stop. Gear's method ran as well, but read 12.7 MHz low at 45 steps a cycle. The repeated start and the damped rerun act only where the first run fails, at no sign-off corner. The nodesets act at every corner, and moved the model bench's phase margin by up to 0.04 deg and its jitter at fast from 1.611 to 1.591 ps (whole runs of faea60d and 252daf3).

**Test.** make crossing-model runs to the end at both crossings, and the cold start locks every channel there (crossings record section 8). Unit tests of the start's repeat and of the damped rerun in tests/test_model_bench.py.
