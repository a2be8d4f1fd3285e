Loop: no start state with the new oscillator at typical and slow
================================================================

**Failing case.** In the whole run of the tree at typical (band 19) and in a loop-bench run at slow (band 28, build/coord/loop_slow), the operating point of the whole transistor loop without its TSPC cells (benches/loop/start.sp) fails with "Transient op failed, timestep too small" in the oscillator core (xtop.xvco.xq1a). The settling run before it had finished, but the bench stops there, so signoff records no loop figure at those corners. At fast (band 9) the start state solved and the ten transistor cycles ran.

**Cause.** Not found yet. It came with the new oscillator (PMOS varactors, 1.35 nH coil, Nx=2 core pairs). The oscillator fit of the same bench had the same failure at slow in band 28 with its kick of 1.60 and 1.50 V on the bases, which sits 0.27 V above vbb there, and converged once the bases started 0.1 V either side of vbb.

**Attempts.** Both were run on the failing start deck of the typical corner, each about 5 CPU minutes.

1. A .nodeset of both bases at 0.562 vcc and of vbb at 0.565 vcc: the operating point failed in the same device.
2. A symmetric .ic of both bases at 0.562 vcc: the same failure.
3. The fit deck's own start, an .ic of the bases 0.1 V either side of 0.565 vcc: the same failure.

Two probes followed on the same deck. With the quadrature divider, the buffers and the divider's first cell removed, the operating point still failed, and the solver reported NaN on the thermal node of a follower cascode (xtop.xvco.xqc2.t). With rshunt=1e9 it failed as before.

**Fix.** Open. The loads are not the cause. The oscillator fit of the same bench solves the same band with the control voltage driven through 1 kohm and the bases held by an .ic, so the next step is to compare the two decks' operating points device by device, starting at the self-heating nodes of the npn13G2 followers. The rows that the bench gives stand in signoff/pending.
