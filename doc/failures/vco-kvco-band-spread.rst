vco: local gain below 60 MHz/V at the ends of the bank
======================================================

**Failing case.** With the PMOS varactors the vco bench (schematic) gives a least local gain over 0.45 to 0.75 V of 51.6 MHz/V at typical, 43.4 MHz/V at slow and 50.7 MHz/V at fast, against the kvco_min row's 60 MHz/V. The greatest gain is 94.5, 93.9 and 88.6 MHz/V, within the kvco_max row.

**Cause.** A varactor moves the tank by a fixed capacitance, so its gain follows the cube of the frequency. Over a bank of 2.87 to 3.38 GHz (slow) that alone is a ratio of 1.6 between band 0 and band 31, and the window's shape adds about 1.3 on top. The bands that reach 3.18 to 3.38 GHz hold 56 to 94 MHz/V at every corner. At the slow corner the taps sit 5 % lower with vdd and the swing is smallest, so the gain near 0.75 V falls first (band 0 gives 48.7, 64.5, 62.0 and 43.4 MHz/V from 0.45 to 0.75 V). More varactor area raises the minimum but breaks the 0.3 pF control port at the fast corner, and higher taps break the 1.32 V limit from gate to well there.

**Attempts.** Development decks of band 17 with 12 ns steps, slow corner: five taps from 0.88 to 1.15 V with uniform cells gave 58 to 85 MHz/V. Taps from 0.86 to 1.135 V with larger end cells gave 55 to 84 MHz/V, the 55 at 0.75 V. The final set (0.86 to 1.138 V, cells 6.2, 5.4, 4.6, 5.4 and 6.4 um wide) gives 53 to 80 MHz/V in band 17 of the vco bench at slow, and the figures above over all bands.

**Fix.** Open. Varactor cells switched in with the upper band bits would take out the cube law, and a narrower bank the rest.
