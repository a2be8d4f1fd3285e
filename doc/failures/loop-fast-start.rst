Loop: transistor cycles at the fast corner start before a short division
========================================================================

**Failing case.** In the ten transistor cycles at the fast corner the control voltage fell to 0.06 V and one division of ten differed from 16 + P. The first loop showed this, and so did the loop bench with the redesigned pump (build/loop/fast3, fast corner, static compensators, offset code 2). There the control voltage fell from 0.549 to 0.078 V over the ten cycles.

**Cause.** The divider starts from its held state, and its first divisions are not yet regular. The reference was placed on the first divider edge after 2 ns in the dry run. At the typical corner the division after that edge had its 26 cycles, but at the fast corner it had 18, because the oscillator starts sooner. The reference therefore met a feedback edge 2.4 ns early, the PFD gave dn pulses of about 2 ns in every following cycle, and the pump pulled the control voltage towards ground. The start phase added to it: the cycles began 0.2 ns from the 0.64 ns that the offset was expected to give, while the settling runs lock with the feedback 0.95 ns late on average.

**Fix.** The dry run is 22 ns long, and the reference is placed on the first divider edge whose next division has 16 + P cycles. The cycles start at the mean phase error of the last four windows of the settling run, as they start at its control voltage. The PFD is held in reset through its hold port until 1 ns before the first reference edge, so no pump pulse comes from the state that the flops solve to.

The ten cycles at the fast corner were rerun with this fix from the settling run of build/loop/fast3 (build/loop/dev/fast_cycles). Every division matched 16 + P (10 of 10), every correction had the right sign (11 of 11), and the control voltage stayed between 0.41 and 0.62 V, ripple included. The whole loop bench has not been rerun at any corner since the fix.
