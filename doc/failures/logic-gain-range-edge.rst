Logic: gain at the edge of its range refused
============================================

**Failing case.** With a constant oscillator gain of 60 MHz/V and vdd at 1.14 V, three of four enable phases ended in cal_fail (logic bench, window_phase case, typical fit).

**Cause.** The accepted trim quotient, 41 to 89, was exactly Kvco 60 to 120 MHz/V at any supply within 5 %. A gain on that edge reads up to two counts low in 43, which gave a quotient of 90.

**Fix.** The accepted quotient is 39 to 93, wider by the 3 % that two counts can read. Trim codes stay within 7 to 61.
