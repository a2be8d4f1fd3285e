PFD and pump: charge gain near zero phase error
===============================================

**Failing case.** In the pulse bench the charge per cycle grew 1.52 to 1.82 times faster than Icp within 0.1 ns of zero error over the three corners and three output voltages, and at 0.1 ns it stood 59 to 81 % above Icp times the error. Beyond about 0.3 ns the slope was Icp again, so the curve carries a step of about 5 fC on each side of zero. This is the detector gain of about 1.6 that the settling run of the first loop showed near lock.

**Cause.** The output of the flop that fired first stays high longer after the reset than the output of the flop that fired last. In a development deck of the pulse bench with eight cycles at out 0.60 V and the typical corner, the leading output was wider than the lagging one by the phase error plus 6 ps at 20 ps of error, 26 ps at 60 ps and 55 to 60 ps from 200 ps on. The pump adds a smaller part of the same kind, about 20 ps, because its switch gates turn on over much of the shortest pulse.

**Fix.** Open. The pump's switch gates are now double-drive kit gates, which lowered the charge at 0.1 ns of error from 18.0 to 15.6 fC in the same development deck, against 9.6 fC for Icp times the error. Gating the first output inverter of each flop with the reset (a NOR of the evaluation node and rst) brought the extension down to 38 ps and the charge to 13.6 fC, and stronger reset and evaluation devices gave no more. With that gate the shortest output at zero error fell to 155 ps at the fast corner, 5 ps above the 150 ps limit of the reset pulse, and the slow-corner deck found no operating point, so pfd.sp is unchanged.
