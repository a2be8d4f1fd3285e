Loop: the watch read vctrl low while the settling run acquired
==============================================================

**Failing case.** With vwatch placed in the top level, the first typical loop-bench run counted the logic's synchronized watch inputs over the whole settling run and found vctrl_low high in 7 of 375 reference cycles (build/vw_loop_typical). The loop locked as before (18.63 ppm, no slip in the last 256 cycles).

**Cause.** The 0.2 ns phase step at the start of the run carries vctrl from the 0.587 V preset down to 0.361 V at 96 ns, below the low tap at 0.375 V from 85 to 137 ns. The comparator and the synchronizer did what they must. The count was taken over cycles in which the sequencer ignores the watch, because it counts only with lock declared, and trips only after 255 net cycles past a tap.

**Fix.** The bench counts the watch over the last 256 reference cycles, the window of the slip count and of lock, for the row lock_watch, and prints the whole run's count of each side beside it. The typical run gives 0 in the last 256 cycles.
