Loop: no start state with the new oscillator at typical and slow
================================================================

**Failing case.** In the whole run of the tree at typical (band 19) and in a loop-bench run at slow (band 28, build/coord/loop_slow), the operating point of the whole transistor loop without its TSPC cells (benches/loop/start.sp) fails with "Transient op failed, timestep too small" in the oscillator core (xtop.xvco.xq1a). The settling run before it had finished, but the bench stops there, so signoff records no loop figure at those corners. At fast (band 9) the start state solved and the ten transistor cycles ran.

**Cause.** Not found yet. It came with the new oscillator (PMOS varactors, 1.35 nH coil, Nx=2 core pairs). The oscillator fit of the same bench had the same failure at slow in band 28 with its kick of 1.60 and 1.50 V on the bases, which sits 0.27 V above vbb there, and converged once the bases started 0.1 V either side of vbb.

**Attempts.** Both were run on the failing start deck of the typical corner, each about 5 CPU minutes.

1. A .nodeset of both bases at 0.562 vcc and of vbb at 0.565 vcc: the operating point failed in the same device.
2. A symmetric .ic of both bases at 0.562 vcc: the same failure.
3. The fit deck's own start, an .ic of the bases 0.1 V either side of 0.565 vcc: the same failure.

**Fix.** Open. The three attempts held only the core's bases; the next step is to find which part of the loop without its divider (the qdiv latches, the buffers or the div23_cml cell at their new loads) leaves the operating point without a solution, by solving the oscillator with one load at a time. The rows that the bench gives stand in signoff/pending.
