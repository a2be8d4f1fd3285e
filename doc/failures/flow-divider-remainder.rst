Flow: trim divider after global routing
=======================================

**Failing case.** With the product decisions registered, setup was met after the clock tree (+0.21 ns at slow) but not on global-route parasitics (build/flow_h/run3). The repair after global routing found 71 failing endpoints, the worst at -0.407 ns on ``trim_divider.remainder``, and stopped at -0.168 ns with 4 left, because it was set to repair only the worst 5 % of them.

**Cause.** Every quotient bit went through a 49-bit subtraction in one cycle, and the restoring divider then chose between the difference and the old remainder by its borrow, which fanned out to 48 multiplexers. The dividend (twice the product plus the denominator) was also added in the cycle that loaded it.

**Attempts.**

1. A non-restoring step, which adds or subtracts by the sign register, a registered dividend, and the stock repair of every failing endpoint (TNS_END_PERCENT left at its default). The same path was still the worst: +0.01 ns after the clock tree, -0.773 ns on global-route parasitics before the repair and -0.035 ns on one endpoint after it (build/flow_h/run4).
2. Two cycles for each quotient bit, the low 25 bits of the sum and their carry first. The remainder's sign bit was still the worst endpoint: -0.717 ns on global-route parasitics before the repair and -0.055 ns after it (build/flow_h/run5, stopped in detailed routing). From the sign register through its fan-out and the 25-bit sum took 7.0 ns at slow on placement parasitics (OpenSTA on that run's 4_cts.odb).

**Fix.** Each quotient bit takes four cycles, a 13-bit quarter of the sum a cycle with its carry registered, so a division takes 192 cycles in place of 48. The quotient is bit for bit that of restoring division.
