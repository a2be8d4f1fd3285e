div bench: quadrature read with the oscillator stopped
=======================================================

**Failing case.** In the known-answer deck of the div measure, a clkp held at a constant 1.6 V against a running clkn still printed quad_error_deg, freq_ghz and swing_v. ngspice reported a division by zero and went on with the run.

**Cause.** The settling check divides the peak-to-peak clkp at the start of the window by that at its end. The guard before it refused only a negative value, which is what a failed measure leaves, but a flat clock measures exactly 0 V. The lock check then could not be evaluated, and ngspice treats a condition that fails to evaluate as false.

**Fix.** The measure also stops with "error: no clock" when either clock amplitude is 0 V or less. The typical run of the div bench prints the same figures as before.
