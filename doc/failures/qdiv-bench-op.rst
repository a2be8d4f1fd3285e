qdiv: divider bench operating point fails in mismatch samples
==============================================================

**Failing case.** With the oscillator of four-unit followers and a 2.8 mA tail, the div bench at typical with 20 mismatch samples gave no value in samples 4, 14 and 18. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point stopped with every node at NaN, so quadrature_mc was not measured.

**Cause.** The .ic that starts the oscillator pins its bases 100 mV apart while the rest of the bench is solved. Whether Newton then converges depends on the draw. The same samples converged without the .ic, and smaller kicks (1.55 V and 1.51 V, or 1.57 V and 1.49 V) only moved the failures to samples 12, 13 and 17, or 4 and 12. Pinning the divider outputs to their balanced level, a 1e-11 gmin and the KLU solver did not help either.

**Fix.** The div bench sets rshunt=1e9, which places 1 Gohm from every node to ground. The operating point then converges in all 20 samples with the original kick, and the current drawn through a shunt stays below 3 nA.
