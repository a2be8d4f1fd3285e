Pump layout: pulse rows moved by the drawn pump's wiring
========================================================

**Failing case.** With the drawn pump in the pulse bench, the whole run of c62bb76 gave a detector gain near zero error of 0.843 to 1.064 of Icp at typical, 0.534 to 0.970 at slow and 1.255 to 1.526 at fast, a dead zone of 60, 100 and 40 ps, and a step settling of 12.7, 13.3 and 5.8 ns (extracted pump). On the schematic pump the gain was 1.62 to 1.82 and pulse_gain_low was met (whole run of 094197f).

**Cause.** The track-per-net routing puts 3035 fF of wiring on the cell, 115 to 158 fF of it on out, pu, nb and x, where the schematic estimated 15 to 30 fF. The follower node x settles more slowly, and the charge near zero error changes with it. A rework that wired the fast nets short (out 74 fF, x 63 fF, DRC and LVS clean) gave a gain of 1.87 to 2.00 at typical (pulse bench, build/layout2/pulse_r14), so the surplus charge near zero error comes from the pump's switching, and the wiring only moves it.

**Fix.** Open. The switching is to be changed first, then the fast nets wired short. The rework is not applied. The rows stand in signoff/pending.
