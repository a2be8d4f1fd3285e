PFD down window: the modulator folds where the up pulse ends with the window
============================================================================

**Failing case.** The PFD held dn on for a window from each reference edge
(rppd and cmim; 1.12 and 1.36 ns at typical and slow in the model bench's
PFD run, 0.90 ns at fast and 1.49 ns at slow and cold in the same deck run
by hand, build/dev/pfdx; schematic), passed the flop's own dn only while
up was low, and the pump's offset sink was off, so in lock the down mirror
took back the up pulse's charge while it flowed. The filter was placed again
for the higher margin that the smaller saw allows (R1 45.0 kohm, C2 0.102 pF
fixed, R2 28.2 kohm). Runs of this tree (branch pfd-window of this
repository, 3f33652), each with the extracted pump and the other blocks as
schematics: model bench at typical and slow (model figures), loop bench at
typical (transistor settling run).

.. list-table:: Window against the whole run of 5752b0f
   :header-rows: 1

   * - Figure
     - Offset sink
     - Down window
   * - ref_spur, typical (loop bench)
     - -60.45 dBc
     - -78.35 dBc
   * - pump gain at crossover / DC, typical and slow
     - 0.71, 0.76
     - 0.89, 0.88
   * - its lag, typical and slow
     - 2.5, 4.7 deg
     - 5.6, 8.0 deg
   * - phase_margin, typical and slow
     - 50.23, 44.91 deg
     - 52.63, 49.19 deg
   * - folding line, typical and slow
     - 0.32, 0.45 ps
     - 2.03, 2.55 ps
   * - fractional_spur, typical and slow
     - -49.90, -49.82 dBc
     - -33.17, -35.92 dBc
   * - loop_tone and lock, typical (loop bench)
     - -45.93 dBc, 19.63 ppm
     - -27.28 dBc, 34.3 ppm

Transistor runs of the schematic PFD and extracted pump into the schematic
filter at constant leads (the model bench's tone deck of the development run
build/dev/mB with the lead held, run by hand in build/dev/win) had given the
reference ripple on vctrl 3.28, 2.54 and 3.96 mV with the sink against 0.33,
0.19 to 0.55 and 0.41 to 0.71 mV with the window at typical, slow and fast,
and a charge per unit lead of 94, 69 and 106 uA between the leads either side
of the zero lead, against 95.3, 81.5 and 111.2 uA held (whole run of
5752b0f).

**Cause.** With equal mirrors the up pulse ends with the window at the lock
point, and the charge of a cycle bends where the two ends cross: the swung
pulse run's slope was 45.8 uA at typical against 79.5 uA held, and 30.0
against 59.0 uA at slow. The modulator's excursions of about 0.6 ns span the
bend, so its noise folds into the band. The offset sink keeps the lock point
away from any edge of the other side, which the window cannot do with one
mirror a side.

**Fix.** None kept; the tree of 3f33652 stays on its branch. The reference
spur falls by some 18 dB when the sink's charge is taken back during the up
pulse, so a window needs a lock point where no edge of the down side moves
with the lead, for example a sink switched on for a window that ends well
before the up pulse does, drawing more than the offset sink's current.
