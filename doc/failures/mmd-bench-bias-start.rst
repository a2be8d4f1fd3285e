mmd bench: the bias block does not start under uic
==================================================

**Failing case.** The mmd bench's 20 uA PMOS mirror was replaced by the bias
block, with its other outputs loaded by copies of their receivers' reference
diodes, as the div bench does. At typical, slow and fast every segment then
gave no divider output (``signoff sim signoff/stiquad.toml mmd --corner
CORNER --out build/mmdb_CORNER``). In a copy of the typical deck the divider
cell's reference node sat at 0.335 V after 5 ns and 0.280 V after 20 ns, still
falling, and the beta multiplier's PMOS gate at 1.03 V (build/mmdb_typical,
development copy).

**Cause.** The bench starts its transient from zero with uic, because the TSPC
stages' dynamic nodes have no operating point. The bias block then has to
start up through its own start-up path, which takes far longer than the
12 ns lead before the first segment. An .ic on the core's three nodes did not
change the waveform, so under uic the initial conditions on those nodes did
not take. An operating point of the bias block with the bench's clock
followers, taken to seed it, failed in the npn13G2 followers.

**Fix.** Not found in this attempt. The bench keeps its mirror, and the
difference from the bias block's current (19.9, 24.5 and 17.9 uA at typical,
slow and fast) stands in the pending list under bench_bias. A power-up run
like the loop bench's start state, written out and read back as nodesets for
an operating point with the TSPC nodes held, is the next attempt.
