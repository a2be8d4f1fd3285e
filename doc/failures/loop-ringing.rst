Loop: oscillation near 3 MHz once the loop has settled
======================================================

**Failing case.** In the typical settling run at the filter's nominal gain (trim 10, 65.6 uA at 122 MHz/V) the control voltage, averaged over 64 ns, swung between 0.35 and 0.63 V with a period of about 350 ns, and the mean frequency over the last 64 reference cycles was 926 ppm off. At 0.75 of the nominal gain (trim 0) the loop settled within 1 us and then broke into the same oscillation, which ended 291 ppm off at typical and 117 ppm off at slow. A pump offset of 8 or 12 % of Icp did not stop it.

**Cause.** The pump's compensator amplifiers did not regulate in the loop. Their reference input was the pump output, which jumps by up to 0.17 V every reference cycle, so their outputs slewed between the rails. vcn sat at 0 V and vcp near 1.15 V while the loop settled, which left the pump on its fixed mirrors alone, and both then swung by 0.3 to 0.45 V with the loop's oscillation, so the pump current followed the loop's own state. With vcp and vcn held by 1 uF the same deck settled and held.

**Fix.** The pump's compensators are now static: each compensator gate comes from a sense device on the pump output, with no amplifier loop. The loop runs at the filter's nominal gain again, and the offset (code 2, 8 % of Icp) keeps the phase error on one side. The loop bench gave the figures below with that pump.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical (build/loop/run3)
     - Fast (build/loop/fast3)
   * - Band, trim, ctrim
     - 17, 14, 3
     - 6, 18, 7
   * - Last four 64-cycle windows (ppm)
     - 1.7, 6.2, 7.5, 12.7
     - 1.9, 16.9, 1.0, 6.2
   * - Largest tone beyond 2 MHz (dBc)
     - -42.3 at 2.44 MHz
     - -36.9 at 2.93 MHz
   * - Phase error, feedback late (ns)
     - 0.31 to 1.41
     - 0.40 to 1.50
   * - vcp over the run (V)
     - 0.718 to 0.803
     - 0.784 to 0.883
   * - vcn over the run (V)
     - 0.277 to 0.324
     - 0.284 to 0.330

The tone row is missed at the fast corner. An ideal pump and PFD with the same filter, offset code 2 and an earlier typical fit (trim 10) gave -39.7 dBc at 2.44 MHz over the last four windows of a 3 us run and -45.7 dBc over those of a 6 us run (build/loop/dev/behav1 and behav2), so much of the tone is the settling tail that is left after 1 us.

**Swap sequence.** The development deck benches/loop/swap.sp replays the typical settling run of build/loop/run3 (band 17, trim 14, ctrim 3, offset code 2, same fit, start and 3 us) with the PFD and pump swapped in one at a time. The targets are make loop-behavioural, loop-pfd, loop-pump and loop-frozen, and the results land in build/loop/develop. The table below gives the runs. The transistor pump row is the settling run of build/loop/run3 itself, which also holds the ramp comparator.

.. list-table::
   :header-rows: 1

   * - PFD
     - Pump
     - Last four 64-cycle windows (ppm)
     - Largest tone beyond 2 MHz (dBc)
     - Phase error (ns)
   * - behavioural
     - behavioural
     - -4.5, 3.4, -10.3, 7.6
     - -37.4 at 4.39 MHz
     - 0.10 to 1.19
   * - transistors
     - behavioural
     - -0.2, 6.1, -12.6, 14.7
     - -39.3 at 2.93 MHz
     - 0.04 to 1.12
   * - transistors
     - transistors
     - 1.7, 6.2, 7.5, 12.7
     - -42.3 at 2.44 MHz
     - 0.31 to 1.41
   * - transistors
     - transistors, vcp and vcn held by 1 uF
     - 13.0, 14.6, 0.6, 1.9
     - -33.9 at 2.93 MHz
     - 0.39 to 1.49

No block brings an oscillation any more. Every stage holds lock within 15 ppm, and the phase error stays on the late side in each. With the compensator outputs frozen the worst window is 15 % above that of the free pump, within the 20 % that the review asks for. The tone row is missed even with both blocks behavioural, so the tone in the last 2 us of a 3 us run is set by the loop and the modulator more than by the pump.
