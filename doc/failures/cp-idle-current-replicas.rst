Pump: idle current drawn from the steering node during one-sided pulses
=======================================================================

**Failing case.** In the pulse bench on the schematic pump at the typical corner (build/dev/base_sch_tt), the up and down slopes of charge against error between 0.5 and 1.5 ns were 87.1 and 95.3 uA at out 0.30 V, 93.7 and 91.1 uA at 0.60 V and 94.5 and 84.4 uA at 0.90 V, so pulse_mismatch was 10.1 uA against at most 4. The steering node x stood up to 148 mV off out during the sweep, and the linearity error was 11.2 %.

**Cause.** While one side conducts alone, the other side's idle current is still steered to x, and nothing in the pump supplies it: the follower sources or sinks some 70 uA at most and settles in nanoseconds. x moves by about Icp t / Cx during the pulse, and when the second side turns on, its mirror drain is switched from the displaced x to out and shares its charge with out. The error grows with the length of the one-sided part, so the two slopes differ. A copy with x's capacitor raised from 0.73 to 8.9 pF brought the difference to 2.5 uA, but the follower then needed 16 ns to follow a 0.2 V step of out.

**Fix.** A replica of each side's current is switched onto x while that side conducts, and into a diode otherwise, so x carries no net current in any state of the switches. The replicas are short devices beside the switches and take their gates from the mirrors' gate lines, so they follow the trim. Their widths were set by a DC sweep of a development deck (build/dev/dcdeck.py) against the idle current each stands in for. Four versions were run, all on the schematic pump at the typical corner unless named:

- Replicas at the mirrors' W/L, 64 um by 0.5 um (PMOS) and 64 um by 1 um (NMOS): 74 and 47 uA against 95 uA, because the model's current depends on the finger width, and x still moved by 71 mV at 0.30 V (build/dev/K1_tt).
- Replicas of 84 um by 0.5 um in 10.5 um fingers and 128 um by 2 um in 16 um fingers: within 3 uA of the idle currents over 0.30 to 0.90 V, and within 5 uA at the slow and fast corners. Slope differences of 1.4, 0.1 and 1.9 uA, x within 9 to 27 mV of out (build/dev/K2_tt), 2.3 uA at slow and 3.1 uA at fast. The gain near zero error was still 1.04 to 1.08 of Icp, and the linearity error 4.4 to 7.5 %.
- The same with the diodes replaced by ideal sources at out, to see whether the replicas' own switching disturbs x: no gain in linearity (6.3 % at 0.30 V, build/dev/K3e_tt).
- The same with x's capacitor raised to 2.2 pF: x within 2.6 mV of out, the same gain, and the step settling slower (7.9 ns at 0.30 V, build/dev/K4_tt).

On the drawn pump (build/r1, typical) the slopes differ by 1.2, 0.2 and 2.1 uA and x stays within 11 to 30 mV of out, but the gain near zero error was 1.12 to 1.29 and the linearity error 22 to 29 %. That is left by the switch drivers (failure note "Pump: steering switch turned off before the output switch turned on"). With the new switch drivers (build/r2, drawn pump) the largest slope difference is 1.38, 2.52 and 1.95 uA at typical, slow and fast, and x stays within 35.7, 24.3 and 43.0 mV of out, of which 11 to 19 mV at 0.90 V is the follower's own offset. pulse_mismatch is met at every corner. The pump and bias draw 646 to 699 uA in the cp bench, about 190 uA more than before, which the replicas take.
