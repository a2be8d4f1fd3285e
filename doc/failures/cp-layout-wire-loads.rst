Pump layout: LVS refuses the schematic's wire loads
===================================================

**Failing case.** The first LVS run of the drawn pump (`signoff run signoff/cp.toml --only drc,lvs`, folder build/layout/drc1) stopped before matching with "the schematic holds ideal elements, which can't be drawn: xw_out, xw_pu, xw_nd, xw_nb, xw_x and 5 more".

**Cause.** analog/cp.sp carries ten cparasitic wire loads (xw_out to xw_vcn), which estimate the wiring while the pump is simulated as a schematic. LVS compares the schematic with the drawn devices, and an ideal capacitor has no drawn counterpart. Once the pump is extracted its real wiring capacitance takes their place.

**Fix.** The wire loads must leave the cp subcircuit. The loop keeps simulating the schematic pump, so they are best moved into the decks or the level above that instantiate the schematic pump, rather than deleted. With a copy of analog/cp.sp that lacks the ten xw_ lines (build/layout/cp_nowire.sp), 160 devices and 23 ports match (build/layout/final_checks).
