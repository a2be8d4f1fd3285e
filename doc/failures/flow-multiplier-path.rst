Flow: multiplier path of the sequencer at the slow corner
=========================================================

**Failing case.** In the stock flow (flow/config.mk, 8 ns reference clock, 5 % derate), the reference domain misses setup at the slow Liberty corner (1.08 V, 125 C). After detailed placement the worst slack was -5.94 ns with the default adders (build/flow/try1) and -4.79 ns with Booth encoding (build/flow/try2). In the last run (build/flow/work, started by build/flow/run2) it was -3.96 ns after the repair that follows the clock tree and -5.79 ns on global-route parasitics. Every failing endpoint is a bit of ``product`` in stiquad_seq.

**Cause.** One reference cycle holds the synchronised Gray count, its decode to binary (an 18-bit XOR chain in edge_counter), the subtraction that gives ``window_count``, the operand multiplexer and the 32 x 20 signed multiply. On the slow Liberty this path is about 12.5 ns. The product of the last counting cycle is read in the next state (S_BAND_PICK), and each step of S_KVCO_CALC uses the product of the step before, so a multicycle exception would be false.

**Attempts.**

1. Booth encoding (``-booth`` in the synthesis operations) took 1.2 ns off the path. It was dropped with the fix, since no wide multiplier is left.
2. A tighter period for ABC (5 ns, against the typical Liberty on which it maps) gave exactly the same netlist (build/flow/try3) and was dropped.
3. The flow's own repair after the clock tree reached -3.77 ns on placement parasitics after more than 800 moves in some 14 minutes (build/flow/run1, stopped there). It is now capped at 250 moves, which gives -3.96 ns.

**Fix.** The path is cut in the RTL, with no timing exception. edge_counter registers the decoded count, so the count reaches the sequencer and the lock detector one cycle later, and every counting window keeps its length. The multiply is serial: a shift-and-add over the 20 bits of the second operand, one bit a reference cycle, whose next addend is registered a cycle ahead. Each state that reads the product waits for ``product_ready``, one cycle after the product is complete. A band pick, each of the seven products of the gain calculation and each capacitor code take about 22 cycles more, a few hundred cycles in a calibration of some 72,000. Synthesis gave 12,709 cells with the serial multiply alone (build/flow_h/run1), against 17,777 before. The paths that it had hidden are in the notes "Flow: modulator input timed over half a reference cycle", "Flow: sequencer decisions on the product in one cycle" and "Flow: trim divider after global routing". With all of them the flow finished (build/flow_h/run6, 12,017 cells after synthesis): setup slack +0.7028 ns and hold slack +0.0370 ns, the least over the slow and fast corners on the extracted route, and no routing or antenna violation.
