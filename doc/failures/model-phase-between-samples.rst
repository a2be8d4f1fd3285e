Model: phase record off between samples
=======================================

**Failing case.** At 3.21 GHz the model's own phase record integrated to 1.94 ps from 10 kHz to 62.5 MHz, where the linear estimate of the modulator alone gave 1.33 ps, so the folding line of the jitter budget read 1.42 ps (model bench, typical).

**Cause.** The testbench took the phase at each reference edge by extrapolating at the last sampled frequency. The last sample could be several nanoseconds old while vctrl was still relaxing after a pump pulse, and 20 mV of ripple at 80 MHz/V over 4 ns is worth about 2 ps.

**Fix.** The filter also samples its state at every reference edge, and the testbench waits for the oscillator to take that sample. The same record then integrates to 1.30 ps and the folding line reads 0.
