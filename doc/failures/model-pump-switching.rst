Model: pump charge from its DC curves alone
===========================================

**Failing case.** The model bench read the pump's current from its DC curves only, while the pulse bench finds the charge per cycle 23 to 27 % off a straight line from 0.1 to 1.5 ns (pulse_linearity, whole run of 5e63dfb). The modulator moves the lead by about 0.6 ns either side of the offset's lead, so the folding line and the spur row were taken on a straighter pump than the loop has. The model bench also set the offset share from the DC sink, where the loop bench's model step sets it from a pulsed run.

**Cause.** The DC curves hold neither the charge that the switches move at each edge nor the steering node's drift while one side conducts alone.

**Fix.** The model bench now pulses the PFD, lock window and pump through the settling run's kit buffers at the trim that most channels use and at their median lock voltage, with offset code 3, one lead a pair of cycles from 0.1 to 1.7 ns. The offset share is set from the lead of zero net charge, as in the loop bench's step (both call `scripts/pump_pulse.py`), and the charge beyond the DC model at each lead is added by the pump model after each reset. The typical run gave the figures below (build/mb_typ3, extracted pump).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
   * - Pulse run
     - trim 35, 0.547 V
   * - Zero lead, slope there
     - 1.053 ns, 94.7 uA
   * - Offset share, pulsed and DC
     - 0.1318, 0.1310
   * - Switching charge, 0.1 to 1.7 ns
     - +28.0 to -23.3 ps of the mirror current

The switching charge moved the estimate little at typical. A copy of the tree with the switching charge set to zero gave 1.375 ps of jitter, 0.13 ps of folding and a -56.2 dBc spur, against 1.369 ps, 0 and -57.1 dBc with it (model bench, typical, same filter and pump). The folding line of 0.74 ps in the whole run of 5e63dfb fell mostly with the filter's new placement.
