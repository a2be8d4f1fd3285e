Pump: switch gates slewed through the whole pulse
=================================================

**Failing case.** With the PFD's buffers mended, the pulse bench on the extracted pump still gave a gain near zero error of 1.47 to 1.82 of Icp and a linearity error of 74 to 86 % at the three corners (build/dev/pulse_pfd1), while the same deck on the schematic pump was within 5 %. A development deck with the extracted pump at typical showed the four switch gates taking 250 to 300 ps to swing, so a switch was still turning on when the shortest pulse ended.

**Cause.** Each switch gate was driven by a library nand2_2 or nor2_2. The switch, its charge-cancelling dummy and the extracted wiring hold 45 to 60 fF on each of these nets, and the two-input gate's series devices slew that in about the length of the reset pulse. A first repair with a library and2 or or2 and an x4 inverter was worse on the drawn pump: the cells are drawn flat, so the internal node of each and2 became a wire of 30 to 45 fF, and short pulses never reached the switches (build/dev/pulse_p2, charge zero from -0.5 to +0.2 ns).

**Fix.** The four gates are drawn as transistors in analog/cp.sp, with 4 um series NMOS and 6 um series PMOS on the phase inputs and small devices on frc, which only changes with the loop open. The extracted pump on the development deck gives a charge slope of 96 to 105 uA from ±40 to ±300 ps against 96 uA of Icp. In the whole run of 5e63dfb the pulse bench gave a gain near zero error of 1.14 to 1.28 of the Icp taken at 0.5 to 1.5 ns, no dead zone, and a linearity error of 22.9 to 27.5 %, which is what the follower node x leaves (pending rows pulse_gain_high and pulse_linearity).
