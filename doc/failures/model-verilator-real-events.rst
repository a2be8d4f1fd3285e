Model: Verilator and Icarus apart on the same loop
==================================================

**Failing case.** The first closed loop of the model locked in Icarus (170 ppm after 300 reference cycles, still settling) and ran away in Verilator, where every division was counted wrong and the oscillator's phase was stamped at whole nanoseconds (loop_tb, debug fit with a flat pump and straight tuning curves).

**Cause.** Verilator took an always block whose event list held only reals (always @(stamp, band, running)) as combinational logic, and it scaled $realtime wrongly inside a product, so $realtime * 1e-9 came out as whole nanoseconds.

**Fix.** The filter and the oscillator wait on their events inside the block (always begin @(...) ... end), and $realtime goes through a real variable before it is scaled. The two builds now agree to 0.001 ppm over 300 cycles, and a test compares them.
