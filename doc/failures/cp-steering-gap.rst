Pump: steering switch off before the output switch is on
=========================================================

**Failing case.** With the idle-current replicas in place, the pulse bench on the drawn pump at the typical corner (build/r1/pulse_tt) gave up and down slopes within 2.1 uA of each other and x within 30 mV of out, but a gain near zero error of 1.12, 1.29 and 1.25 of Icp and a linearity error of 22.3, 27.2 and 29.4 % at out 0.30, 0.60 and 0.90 V. The schematic pump gave 1.04 to 1.08 and 5 to 7.5 %.

**Cause.** The gates of a switch pair were driven at once from the two PFD phases. Near the ends of the range each switch conducts only near one rail of its gate: at out 0.30 V the PMOS output switch turns on only below about 0.1 V, and at 0.90 V the NMOS output switch only within 0.1 V of vdd. The steering switch turns off at the start of its own edge, so for some 40 ps neither switch conducts and the mirror charges its drain. That charge, and the settling of the drain through a switch with little overdrive, reach out over the next 300 to 600 ps, where the current stands 10 to 40 uA above Icp (development decks with the switch gates written out, build/dev/E*/run). A pulse shorter than that takes only part of it, so the charge rises faster than the error near zero. The extracted wiring on the switch gates slows the edges and widens the gap.

**Fix.** Attempts, all on the drawn pump at the typical corner:

- A pull-down on st_up from sw_upb and a pull-up on st_dnb from sw_dn, beside the old drivers: gain 1.44, linearity 53 % at 0.60 V (build/dev/E1).
- Output switch drivers doubled and the steering switch's turn-off drivers halved: gain 0.998, 1.084 and 1.169, linearity 7.8, 12.6 and 22.5 % (build/dev/E2, build/dev/E2b).
- The same with the steering drivers cut further, or left as they were: 1.030 and 15.0 %, or 1.057 and 8.9 % at 0.60 V, with pulse_step_settle at 12.6 ns in both (build/dev/E3, build/dev/E5). A slow steering edge spreads the feedthrough of the dummy on out over 400 ps.
- Each steering gate a NOR or NAND of the PFD phase and the output switch's gate, followed by two inverters: with small devices the chain took some 300 ps and the steering switch stayed on through short pulses (gain 0.47, linearity 61 % at 0.30 V, build/dev/E6); with larger ones 1.11 and 14.1 % with the step settling over the whole record (build/dev/E7).
- The NOR or NAND alone, driving the steering gate, with the output drivers doubled: 1.071 and 8.1 % at 0.30 V, 1.263 and 32.3 % at 0.90 V (build/dev/E8).
- The same with the output drivers four times their first size: 1.039, 1.092 and 1.155, linearity 5.4, 13.9 and 16.9 % (build/dev/E9_03, E9_06, E9_09). This is the state of the design.
- The frc devices in series with the output drivers made twice as wide: 1.133 and 14.8 % at 0.90 V (build/dev/E10), and with dummies on x gated by the output switches as well, 1.072 and 11.9 % at 0.60 V (build/dev/E11). Neither is applied, because neither meets the rows.

The rows pulse_gain_high and pulse_linearity are still missed. What is left is the down side near the top of the range and the follower's own offset, which holds x 11 and 19 mV below out at 0.60 and 0.90 V, so the later side's drain still moves when it is switched to out. A class AB follower without the offset, or transmission-gate switches that keep their overdrive over the whole range, are the next steps.

pulse_step_settle is missed as well on this state of the design, at 12.6 to 16 ns over the three corners (build/r2), where it was 7.8 ns at typical with the first drivers. x itself follows the step within about 7 ns, but each zero-error pulse after it kicks x by about 10 mV, as wide as the band: the replicas' drains swing between their diodes (0.45 and 0.64 V at typical) and x, and the stronger drivers inject more of the switches' channel charge into x. The dummies on x did not change it (12.7 ns, build/dev/E11). Narrowing the up replica's diode from 8 to 2 um, which lifts its drain's idle level from 0.45 to 0.67 V, brought the settling at 0.60 V and typical to 7.8 ns (build/dev/E12), but on the whole bench it moved the worst case to 0.30 V, with 16 ns at typical and slow (build/r3), so it was taken back. Replica dumps held near out, or a follower that settles the kick within a nanosecond, are still to be tried.
