Model: pump curves end short of the pump node's swing
=====================================================

**Failing case.** With the filter placed on the pump's output capacitance, the model bench at fast gave 3.01 ps of jitter, 2.68 ps of it folding, at 3.230 GHz, where the lock point is 0.746 V (build/mb_fast3, extracted pump). The model's phase record rose with the lock voltage, from 1.21 ps at 0.689 V to 2.92 ps at 0.746 V, and stayed under 1.1 ps below 0.68 V at every corner.

**Cause.** The pump's DC curves were measured from 0.30 to 0.90 V, and beyond 0.90 V the model's up mirror falls linearly to zero at vdd. The new C2 of 0.43 pF lets the pump node saw by about 195 mV in lock, so above a lock point of about 0.7 V it passes 0.90 V during every up pulse and the model loses up to a quarter of the up current there. The drawn pump does not: at fast and trim 46 its up mirror gives 137.5 uA at 0.95 V and 136.6 uA at 1.00 V against 138.1 uA at 0.90 V (DC sweep on the netlist of build/mb_fast3).

**Fix.** The model bench measures the pump's curves from 0.10 to 1.10 V, so the model follows the drawn pump wherever the node swings in lock. The fast run then gave 1.407 ps of jitter with no folding, and no channel's phase record over 1.12 ps (build/mb_fast4).
