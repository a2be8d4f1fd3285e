Logic bench: drifting oscillator never railed
=============================================

**Failing case.** In the slow_drift case the oscillator's curve fell at 40 MHz/ms after lock with a ceiling 10 MHz above the channel, and lock was held for 243,303 reference cycles with the fault in place (logic bench, typical fit).

**Cause.** The chosen band's top point lay below the ceiling, so nothing was clamped. The model extrapolates the curve beyond 0.9 V and does not bound vctrl by the supply, so the loop followed the drift far outside the pump's range.

**Fix.** The ceiling is 2 MHz above the channel, which is below the top point of the band that locks, and the bench fails the case unless that point was clamped. The loop then loses lock 8,050 cycles after it locked and the relock ends in cal_fail.
