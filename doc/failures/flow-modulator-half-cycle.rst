Flow: modulator input timed over half a reference cycle
========================================================

**Failing case.** Once the sequencer's multiply was made serial, the worst setup path of the stock flow (build/flow_h/run1, slow Liberty corner) ended in the HK-MASH modulator. The repair after the clock tree started at -2.53 ns and stopped at -2.18 ns after its 250 moves, with every one of its worst endpoints on ``modulator.residue`` or ``modulator.m``.

**Cause.** The modulator's state moves on the falling edge of refclk, while ``frac`` is held by a register on the rising edge. The path from ``frac`` through the three chained 13-bit accumulators therefore had 4 ns, less the clock skew, and needs about 6.5 ns at slow. The multiplier path had hidden it until then.

**Fix.** stiquad_logic keeps a copy of ``frac`` on the falling edge (``modulator_frac``), reset to the same channel as ``frac``, and the modulator reads that copy, so every path into its state has a whole cycle. The copy lags ``frac`` by half a cycle, so after a channel change the modulator takes one more step on the old word. The sequencer resets the modulator two cycles after the change to search the band again, so at most one division before that reset is affected. hk_mash itself and the loop bench's logic are unchanged.
