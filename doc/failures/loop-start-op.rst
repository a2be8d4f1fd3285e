Loop: no start state with the new oscillator at typical and slow
================================================================

**Failing case.** In the whole run of the tree at typical (band 19) and in a loop-bench run at slow (band 28, build/coord/loop_slow), the operating point of the whole transistor loop without its TSPC cells (benches/loop/start.sp) fails with "Transient op failed, timestep too small" in the oscillator core (xtop.xvco.xq1a). The settling run before it had finished, but the bench stops there, so signoff records no loop figure at those corners. At fast (band 9) the start state solved and the ten transistor cycles ran.

**Cause.** Not found yet. It came with the new oscillator (PMOS varactors, 1.35 nH coil, Nx=2 core pairs). The oscillator fit of the same bench had the same failure at slow in band 28 with its kick of 1.60 and 1.50 V on the bases, which sits 0.27 V above vbb there, and converged once the bases started 0.1 V either side of vbb.

**Attempts.** Both were run on the failing start deck of the typical corner, each about 5 CPU minutes.

1. A .nodeset of both bases at 0.562 vcc and of vbb at 0.565 vcc: the operating point failed in the same device.
2. A symmetric .ic of both bases at 0.562 vcc: the same failure.
3. The fit deck's own start, an .ic of the bases 0.1 V either side of 0.565 vcc: the same failure.

Two probes followed on the same deck. With the quadrature divider, the buffers and the divider's first cell removed, the operating point still failed, and the solver reported NaN on the thermal node of a follower cascode (xtop.xvco.xqc2.t). With rshunt=1e9 it failed as before.

Two more probes on the slow deck (band 28) showed that no held start converges there. With the bases held by an .ic 0.1 V either side of vbb, a transient's own operating point failed in xq1a at slow, although it converged at typical in 9 s. Holding the bases 0.1 V either side of 1.02 V, the vbb that the oscillator settles to at slow, failed the same way. Removing the co-simulated logic, the PFD and lock window, or the ramp comparator, or driving vctrl through 1 kohm as the fit deck does, each failed as well.

**Cause.** Newton's method from a flat start lands the npn13G2 core pair far from its operating point, and neither gmin nor source stepping brings it back in the whole loop's matrix. The loop has a solution, since a transient that ramps vcc from 0 V in 1 ns runs cleanly at every corner, with the bias block running from the start.

**Fix.** The start state is solved in two runs of benches/loop/start.sp. The first ramps vcc up in 1 ns and writes the state after 2 ns. The second solves the operating point with that state as nodesets, and finds the balanced point (bases 1.514 V at typical, 1.335 V at slow, 1.628 V at fast, development decks under build/loop/dev/q_*). The two runs took 33 s and 137 s at typical, 25 s and 34 s at slow, and 44 s and 17 s at fast. The ten transistor cycles then ran at slow from this state (build/loop/ct/slow): 0 count errors in 10 divisions and 0 wrong corrections in 11.
