Loop: model and settling run apart on the phase step
====================================================

**Failing case.** The model fitted as the model bench fits it (DC pump curves at the trim in use, offset share from the DC sink, filter alone) was run from the typical settling run's preset and first reference edge. Its mean vctrl per reference cycle dipped 222 mV where the settling run's dipped 136 mV, so the largest difference was 59.4 % of the peak, against at most 20 % (loop bench development entry on the typical settling run of build/loop/ext_typical, drawn pump).

**Cause.** The DC curves miss the charge that the PFD and pump move at each pulse. With the offset on, the settling run locked with the reference 0.888 ns ahead of the divider, and the model with 1.051 ns, the lead at which 13.1 % of the sink balances the up mirror. Both runs start 0.693 ns ahead, so the same start is a 0.19 ns step for the transistors and a 0.36 ns step for the model. The extracted pump also adds 0.217 pF on the filter's input node, which the filter alone does not hold.

**Fix.** The block runs beside the settling run now also pulse the PFD and pump through the settling run's kit buffers, with out held at the preset, and find the lead of zero net charge (0.855 ns). The model's offset share is set so that its pump, with its DC currents and the PFD's reset overlap, carries no charge at that lead (0.107 in place of 0.131), and the pump's output capacitance is added to C2. The fits tried on the same typical settling run are listed below.

.. list-table::
   :header-rows: 1

   * - Model fit
     - Largest difference (% of peak)
   * - DC share, filter alone
     - 59.4
   * - DC share, pump output on C2
     - 52.6
   * - pulsed share, filter alone
     - 14.9
   * - pulsed share, pump output on C2
     - 9.95
   * - pulsed share and pulsed gain (1.025), pump output on C2
     - 11.2

The fourth fit is the loop bench's. It gives 8.49 % and 7.08 % on the slow and fast settling runs of build/loop/ext_slow and build/loop/ext_fast. With the PFD's resized output buffers in place, the loop bench gave 9.94 %, 19.99 % and 15.8 % at typical, slow and fast, where the DC share gives 35.5 %, 26.8 % and 15.5 % (build/agree/whole_typical, whole_slow and whole_fast). At slow and fast the transistors hold vctrl near 0.30 V for some ten cycles at the bottom of the dip while the model climbs, and in these three runs the largest difference falls 184 ns after the step. The fast run takes vctrl down to 0.26 V, below the pump's measured curves, but curves measured from 0.10 to 1.10 V left the fast figure at 15.9 %. The model bench still fits the DC share, so the loop bench prints that fit's figure as agreement_dc_pct. With the pump's switch gates drawn as transistors as well, the whole run of 5e63dfb gave 15.55 %, 17.71 % and 15.17 % at typical, slow and fast, where the DC share gives 24.00 %, 22.50 % and 24.90 %.
