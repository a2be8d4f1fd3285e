vco: duty error of the outputs in mismatch
==========================================

**Failing case.** In the div bench at typical with 20 mismatch samples, the oscillator outputs of sample 17 had a 50.68 % duty cycle, about half of that sample's quadrature error. A development deck of the vco bench's band 17 at 0.6 V with the qdiv and div23_cml loads, typical with kit mismatch, gave duty errors of 0.09 to 0.82 % over eight seeds (0.40 % rms) and 2 to 15 mV of mean offset between outp and outn.

**Cause.** The tank itself stayed within 0.01 % of 50 % duty in the same runs, so the offset comes from the isolation followers. Each side had one npn13G2 follower, and the kit draws one 10 % area factor for each instance, so the two Vbe differ by several millivolts.

**Fix.** Each follower is four parallel Nx=1 devices. Over eight seeds of the same deck the duty error fell to 0.01 to 0.25 % (0.14 % rms) with the final oscillator. Eight devices a side gave 0.08 % rms but cost about a quarter more CPU a time point, which the vco bench cannot afford.

With this oscillator, and the divider and buffer devices split as well, the div bench at typical with 20 mismatch samples gave 0.10 to 1.33 degrees of quadrature error (worst in sample 16), against 1.76 degrees before.
