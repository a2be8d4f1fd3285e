Logic: a band step kept a trim measured on the other band
=========================================================

**Failing case.** In the logic bench's temperature ramps, a channel that the watch stepped to the next band kept the trim of its calibration, and the loop gain after the step was up to 1.243 of nominal on the slow fit (3.2653 GHz, first step) with the model's fitted cold shift. The design review found 1.26 at typical on band 19 (R29).

**Cause.** The lock point moves by most of a band on the new band, and the gain of the S-shaped tuning curves moves with it, while the trim had been set for the old band's lock point.

**Fix.** A band step now runs the tap counts on the new band and sets the trim from them, as the calibration does, keeping ctrim and the RC result, with the loop open for about 0.53 ms. The first bench of this fix ramped the temperature through the counts and read gains of 0.84 to 1.31, because its ramp crosses -40 to 125 C in about a millisecond and moved the curve by some 6 MHz while the three taps were counted. The testbench now holds its ramp while the PFD is held.

**Test.** The logic bench samples band, trim, vctrl and the cold share 2048 cycles into each lock after a step and prints step_gain_error_pct, on the slow and typical fits (row step_gain_error): 18.84 % on 7362c51, against 24.3 % with the trim kept. The rest is the reading's own error on the cold curves (R27), listed in signoff/pending.
