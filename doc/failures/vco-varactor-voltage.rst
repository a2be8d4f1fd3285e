vco: varactor gate to well above 1.32 V at the fast corner
==========================================================

**Failing case.** With the top well tap at 1.14 V and a 3.2 mA tail, the fast corner's tank swing (0.52 V a side) took well 5 to 1.66 V in a development deck of band 17, so the varactor saw 1.36 V from well to gate at vctrl 0.30 V.

**Cause.** The wells follow about 0.88 of the tank swing through the coupling capacitors, and the fast corner has the highest tail current, coil Q and tap voltage at once.

**Fix.** The tail was cut to 2.8 mA (140 times ib) and the top tap held at 1.138 V, which leaves 1.30 V at the fast corner (varactor_v 1.295 V, vco bench, schematic). The slow corner's gain near 0.75 V pays for this, because its taps sit 5 % lower with vdd.
