vco: falling ramp missing in the bench
======================================

**Failing case.** In the first runs of the ramp bench every point of the falling slope read the band's top frequency, and the dwell at 0.30 V read higher than the rising slope.

**Cause.** Two ngspice behaviours. A pulse source with a pulse width of 0 holds its second value to the end of the run instead of forming a triangle. An alter of the DC value of a source that also has a pulse makes the transient start from that DC value and breaks the pulse timing.

**Fix.** The ramp has a 1 ps top, and the control-port sweep alters a separate DC source (vport) in series with the ramp and sets it back to 0 before the transients.
