Loop filter placed without the pump's output capacitance
========================================================

**Failing case.** The filter was placed with C2 of 0.544 pF, all of it cmim, while the drawn pump adds about 0.2 pF on the filter's input (0.217 pF in the failure note "Loop: model and settling run apart on the phase step", 0.172 to 0.190 pF from 0.45 to 0.75 V at typical in the model bench's pump_port run). With 0.217 pF the nominal loop crosses at 1.91 MHz with 50.9 deg of margin, and the worst over gain within 5 % and RC within 8 % is 48.3 deg, under the 50.5 deg that the design keeps (`model/filter_design.py` on the previous parts). The model bench left the pump's part out too, so its phase_margin row was about 4 deg high and its modulator line about 0.2 ps high.

**Cause.** The filter design and the model bench took C2 as the filter's own capacitor. The pump's output sits on the same node and is about 40 % of the total. The design also took the oscillator's port as 0.3 pF, where the model bench measures 0.227 pF at 0.6 V at typical.

**Fix.** C2 as placed now includes 0.18 pF of pump output and C3 0.23 pF of oscillator port, the model bench's figures at 0.6 V at typical (build/mb_typ1), and the drawn capacitors are smaller by them. The placement was searched again at the 2.0 MHz crossover for the lowest ripple at 125 MHz on vctrl that keeps the worst margin at 50.5 deg, the modulator line under 1.20 ps and the total capacitance at the 37.8 pF that the calibration's nominal ramp of 705 cycles holds. The total sets the third pole, and the nominal margin was lowered to 53.5 deg to reach it. The model bench measures the pump's output capacitance at each corner (pump_port) and adds it to C2. The two placements are compared below (`model/filter_design.py`, nominal parts with the measured pump and port capacitances in both).

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous
     - Present
   * - R1, C1
     - 48.9 kohm, 36.8 pF
     - 48.1 kohm, 36.8 pF
   * - C2 (cmim plus pump)
     - 0.544 + 0.18 pF
     - 0.250 + 0.18 pF
   * - R2, C3 (cmim plus port)
     - 19.0 kohm, 0.05 + 0.23 pF
     - 61.4 kohm, 0.05 + 0.23 pF
   * - Third pole (R2 C3)
     - 30.0 MHz
     - 9.3 MHz
   * - fc
     - 1.96 MHz
     - 2.00 MHz
   * - Margin, nominal and worst
     - 53.5, 50.9 deg
     - 53.5, 50.7 deg
   * - Modulator line
     - 1.11 ps
     - 1.02 ps
   * - Pump node to vctrl at 125 MHz
     - -12.6 dB
     - -22.6 dB
   * - vctrl over pump current at 125 MHz
     - 399 ohm
     - 216 ohm
   * - Saw in lock at the pump node, vctrl
     - 115, 20.8 mV p-p
     - 195, 11.3 mV p-p

Note that the third pole gains less on vctrl than on its own attenuation, because C2 shrinks with it and the pump node saws further. The 125 MHz ripple on vctrl falls by 5.3 dB, which takes the reference spur of -52.1 dBc at typical (design review, R23) to about -57.4 dBc, so the offset's charge must also move next to the up pulse to reach -60 dBc. The margin depends on the port. With 0.28 pF, the most that the oscillator bench finds at 0.6 V over the bands, the nominal margin is 51.1 deg and the worst 48.3 deg, and with 0.20 pF they are 55.0 and 52.3 deg.

A first placement bounded only C1, at 50 pF, and came to 42.3 pF (third pole 9.9 MHz, 12 % more total capacitance). At slow it failed the cold start on all 35 channels with fail cause 7 (RC out of range), because the calibration ramp grew with the total capacitance while its nominal stayed at 705 cycles (model bench, build/mb_slow1). The total is now held instead.
