Pump layout: narrower fingers shift the compensator and the follower
====================================================================

**Failing case.** After the switch and follower rows were cut into fingers of at most 4 um (6 um for the follower's PMOS), the whole run of signoff/cp.toml (build/layout2/final) gave pump_mismatch of 1.333, 1.479 and 1.081 uA at typical, slow and fast, against 0.436, 0.947 and 1.057 uA on the layout before, so pump_mismatch_stretch (1 uA) was missed at every corner. With the compensator mended and only the follower still cut, the pulse bench at typical gave pulse_step_settle of 16 ns, the whole record, because the follower's error did not come back to its value before the step (build/layout2/pulse_r13).

**Cause.** The cut split the compensator's diodes xk_upd and xk_dnd and its PMOS sense device xk_dn, each 8 um wide, into two fingers of 4 um, while xup_comp and xdn_comp, which mirror the diodes, stayed single fingers of 2 um. The follower's tails were cut to 3 and 6 um against bias diodes of 5 and 2 um. The model's threshold and mobility depend on the finger width, so the mirror ratios moved, and with them the compensating currents and most likely the follower's tail currents.

**Fix.** Every device keeps the schematic's finger width, and the compensator's 8 um devices stand in short rows of their own beside the switches. The cp bench at typical gave 0.4357 uA again (build/layout2/cp_r13, compensator mended), and the pulse bench gave 12.78 ns (build/layout2/pulse_r14, nothing cut).
