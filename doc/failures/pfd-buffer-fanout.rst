PFD: short pulses narrowed in the output buffers
================================================

**Failing case.** The pulse bench gave a detector gain near zero error of 1.62 to 1.82 of Icp on the schematic pump (whole run of 094197f), with the charge curve steepest within 0.3 ns of zero. A development deck of the PFD and the schematic pump at typical, twelve reference cycles with errors of 0, ±40, ±60, ±100 and ±300 ps (a deck outside the tree, not kept), showed the lagging output 203 ps wide and the leading one wider than it by the error plus 17 ps at 40 ps, 39 ps at 100 ps and 59 ps at 300 ps. The flops themselves reset both sides within 1 ps of each other.

**Cause.** The first buffer stage (2 and 1 um) drove the second stage and, through the pass gate, the 24 um output inverter of upb, a fanout near twelve. Its output took some 150 ps to rise, stopped near 0.94 V and fell only to 0.25 V within a pulse, so a short pulse lost width in that stage while a long one reached the rails. The width lost depended on how long the pulse was, which added charge to the leading side near zero error.

**Fix.** Every buffer stage now drives a fanout near three (3/1.5 um, 2/1 um, and 5/2.5 um into the pump's gates, which hold about 10 fF), and the cross-coupled pair was scaled with the drivers. On the same deck the width difference equals the error within 5 ps, and the charge slope at ±40 ps is within 5 % of the slope at ±300 ps. Because the buffers no longer shorten the pulse, the reset RC was cut from 16 to 3 fF, which keeps the output pulse within 150 to 300 ps (156 ps at fast, 218 ps at typical, 298 ps at slow on the same deck).
