mmd bench: a stopped segment was measured in the next one
=========================================================

**Failing case.** In the known-answer deck of the mmd measure, an output held low through the third segment (P = 10) gave modulus_26 = 30 and modulus_errors = 1, not a failed run.

**Cause.** Each modulus is taken from the first two rising output edges after the segment start, with no end to the window. With no edge in the segment, both edges came from the next segment, where the modulus is 30.

**Fix.** The measure stops with an error when the second edge falls after the segment end (the next segment start, or 104 ns for the last one). The typical run of the mmd bench prints the same figures as before.
