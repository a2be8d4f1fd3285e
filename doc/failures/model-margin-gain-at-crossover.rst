Model: phase margin taken at the pump's in-cycle gain
=====================================================

**Failing case.** The model bench gave 65.8, 65.5 and 65.1 deg of phase
margin at typical, slow and fast. With the pump's gain at the loop's
crossover, the trims that the logic sets, the comparators' load on vctrl and
the PFD's sample delay, it gives 50.23, 44.91 and 50.05 deg, so the row is
missed at slow (model bench, development run build/dev/mB, commit 6c8b732).

**Cause.** The linear loop took the pump's gain from the swung pulse run,
which reads each cycle's charge against that cycle's own lead, about half
the DC current. A lead also leaves charge for the next few cycles, and at
1 to 2 MHz the loop sees the sum. A lead swept by 0.2 ns at fref/64 into the
filter (the tone run) gives 0.71, 0.76 and 0.71 of the DC current, lagging
by 2.5, 4.7 and 2.4 deg. The bench also left out the window and ramp
comparators (0.088 pF on vctrl), the half reference period by which the PFD
samples the phase, and the logic's own trims, and it read the oscillator's
gain on a 0.1 V chord, which overstates it by up to a tenth where the curve
bends. At slow R1 and R2 are 12 % up while most of C2 and C3 is the pump's
output, the oscillator's port and the comparators, which ctrim does not
trim, and the pump lags most.

**Attempts.** A filter re-placed over C2, R2 and C3 with no more
transimpedance from the pump node to vctrl at 125 MHz at any corner, so no
worse reference spur, raises the least margin over the three corners to
45.5 deg (analysis on the model bench's filter parts and channels of
build/dev/mB with model/filter_design.py's impedance). 50 deg takes 4.6 dB
more transimpedance, and ref_spur has 0.45 dB to spare at typical and is
missed at fast. The comparators' load is part of that C3, so a smaller
comparator buys margin only with spur. None of this was drawn.

**State.** Open, in signoff/pending with the rows loop_fc_low and
pump_lock_gain. The levers are in the pump: its gain and lag at crossover
(design review R24) and the offset sink's saw, which sets the reference spur
and so the filter's upper poles (R23).
