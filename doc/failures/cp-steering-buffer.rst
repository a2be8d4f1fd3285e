Pump: steering buffer too slow for a step of the output
=======================================================

**Failing case.** In the pulse bench at the three corners the steering node x still stood 129 to 225 mV off out 16 ns after a 0.2 V step of out, against one reference cycle (8 ns) to settle, and during the phase sweep it stood up to 112 mV off out.

**Cause.** The buffer that held x was a two-stage amplifier with 4 uA tails, a 1.9 pF Miller capacitor, a 15 uA sink and 1.9 pF at x. It was sized to restore only the average of x, and its first stage slews the Miller capacitor at about 2 mV/ns. x matters through the charge that the mirror drains share with out at each turn-on, so a slow x gives each cycle a memory of the ones before.

**Fix.** x is now driven by a single-stage follower of complementary pairs whose four drain currents are mirrored at a ratio of two and summed at x, with 36 uA tails and 0.7 pF at x. x is its only high-impedance node, so there is no Miller capacitor to slew. In the pulse bench x settled within 10 mV (5 % of the step) of its final offset from out 6.8, 9.6 and 5.5 ns after the step at the typical, slow and fast corners, and that offset stayed within 10 mV of the one before the step. pulse_step_settle is therefore met at the typical and fast corners and missed at the slow corner, where x undershoots by about 13 mV. The pump and bias draw 460 to 482 uA over the corners in the cp bench.

Two other followers were run first. With output mirrors of four times, 12 uA tails and 1.5 pF at x, x took about 12 ns to settle in a development deck of the pump alone at the typical corner. With mirrors of three times, 24 uA tails and 0.7 pF, the pulse bench gave 7.4, 10.0 and 6.1 ns at the typical, slow and fast corners, with 20 to 40 mV of ringing.

With less capacitance at x a long one-sided pulse moves x further. x stood up to 145 mV off out during the sweep at the typical corner (179 mV at the fast corner), and at out 0.90 V the down current fitted from errors of 0.5 to 1.5 ns fell to 83.9 uA against 94.5 uA up.
