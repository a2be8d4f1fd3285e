Ramp comparator: input pair pushed into triode by its load
==========================================================

**Failing case.** The first cut, with a 2/1 um PMOS mirror load, tripped 28.3 mV below vfrc_hi on the 55 mV/us ramp (rampcmp bench, typical, schematic).

**Cause.** At 5 uA the narrow load needed 0.81 V of source-gate voltage, so the pair drains sat at 0.39 V with the tail at 0.25 V. The input devices were in triode, and the first stage output at balance no longer matched the gate voltage at which the second stage trips.

**Fix.** The load is 8/1 um and the second-stage PMOS 16/1 um, which puts the pair drains near 0.6 V. The threshold error is 1.13, 0.87 and 1.01 mV and the delay 20.6, 16.8 and 17.6 ns at typical, slow and fast (rampcmp bench, schematic).
