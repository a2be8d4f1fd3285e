Pump: compensator loops followed the output ripple
==================================================

**Failing case.** In the settling run of the first loop at the typical corner the compensator gate vcn sat at 0 V and vcp near 1.15 V from 0.3 to 1.0 us, so both compensator mirrors were off, and then both swung by 0.3 to 0.45 V at the loop's oscillation. With vcp and vcn held at their operating point by 1 uF, the last 64-cycle windows of the same deck stayed within 19 ppm. The cp bench had reported 0.04 uA of mismatch, because its DC sweep lets every loop inside the pump settle.

**Cause.** Each compensator was an amplifier that held a replica of the output mirrors at out. In the loop out jumps by up to 0.17 V every reference cycle, far beyond the linear range of the amplifiers and far faster than their loops, so their outputs slewed between the rails and the pump current followed the loop's own state.

**Fix.** The compensation is static and has no loop. A sense device with its gate on out feeds a diode, and a small compensator mirror on each side copies it, so the extra current is a fixed function of out at every instant. The NMOS mirrors were the larger source of mismatch, because this NMOS gains about a quarter of its current per volt of drain at the slow corner even at 2 um length, so every NMOS mirror is now cascoded from a wide-swing diode. The sense widths and ramps were set by sweeping the cp bench over the three corners. Through the pulse bench, where out steps by 0.2 V, vcp stayed within 0.57 to 0.90 V and vcn within 0.06 to 0.34 V at the three corners. The cp bench gives 0.46, 0.98 and 1.03 uA of mismatch at the typical, slow and fast corners, and at most 1.41 uA over its 20 mismatch samples.
