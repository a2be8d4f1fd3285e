Model: jitter estimate over its limit
=====================================

**Failing case.** The jitter estimate was 1.694 ps rms at 3.245 GHz at the typical corner, 1.595 ps at 3.245 GHz at the slow corner and 2.038 ps at 3.230 GHz at the fast corner, against the limit of 1.5 ps (model bench, schematic blocks). At the fast corner the folding line alone was 1.18 ps. At typical the modulator gave 1.31 ps, the folding line 0.80 ps and the pump 0.70 ps, where the budget allows 1.20, 0.30 and 0.40 ps. Every other source was under 0.15 ps. In an earlier typical run, before the coil and oscillator changed, the pump gave 0.99 ps and the folding line 0.

**Cause.** In the typical run the pump's output current noise from .noise is 2.7e-22 A^2/Hz at 0.8 MHz with both mirrors on and still falling with frequency, so flicker noise reaches past the loop bandwidth. With offset code 3 the offset sink (12 % of Icp) conducts all the time and adds 1.8e-23 A^2/Hz, and the up mirror is on for about 1.2 ns of each 8 ns cycle. In band this puts the pump near -104 dBc/Hz at the oscillator. The folding line is the model's own phase record against the linear modulator estimate, so it holds whatever the pump's curve adds to the modulator's noise on that channel, and its cause there was not traced.

**Fix.** The filter was placed again with the pump's output on C2 and the measured control port on C3, and the third pole lowered to 9.3 MHz (failure note "Loop filter placed without the pump's output capacitance"). The model bench now takes the pump's switching charge from a pulsed run and measures its curves from 0.10 to 1.10 V. The attempts are listed below (model bench, extracted pump, every other block a schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - Typical
     - Slow
     - Fast
   * - Whole run of 5e63dfb, previous filter
     - 1.642
     - 1.559
     - 1.677
   * - Filter with C1 up to 50 pF (mb_typ1, mb_slow1)
     - 1.539
     - 1.498
     - not run
   * - Filter at the calibration's total (mb_typ3, mb_slow3, mb_fast3)
     - 1.369
     - 1.370
     - 3.010
   * - Pump curves to 1.10 V (mb_typ4, mb_slow4, mb_fast4)
     - 1.369
     - 1.371
     - 1.407

The row is met at every corner in the last runs, with 0.09 to 0.13 ps to spare. The pump's line, 0.75 to 1.00 ps against its 0.40 ps budget, is the largest after the modulator and is set in the pump.
