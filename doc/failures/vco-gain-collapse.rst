vco: gain collapsing above 0.65 V
=================================

**Failing case.** At typical the local gain of band 17 ran 97, 122, 105, 69, 37 and 12 MHz/V from 0.3 to 0.9 V (vco bench, schematic). A development deck that holds each control step for 12 ns gave 96, 130, 115, 75, 38 and 11 MHz/V, so the collapse was not a settling artefact.

**Cause.** The NMOS varactors had vctrl on source and drain and the bulk at vss. Body effect raises their threshold as vctrl rises, so a gate tap must sit near 1.25 V to give gain at 0.75 V. The gate then swings above 1.32 V to the bulk, so the taps were held at 0.76 to 0.99 V and every varactor had switched by 0.65 V.

**Fix.** The varactors are PMOS devices with the gate on vctrl and source, drain and well tied together and AC-coupled to the tank. The well needs no body-effect margin and has no terminal at vss, so the taps can sit at 0.86 to 1.14 V. Five cells a side cover the window. The taps come from a vdd ladder of their own, because the vcc ladder also carries the core's base current and moved the taps from 1.01 V (slow) to 1.25 V (fast) for a typical 1.15 V.

Band 17 now gives 69, 81, 80 and 64 MHz/V from 0.45 to 0.75 V at typical (vco bench, schematic). The gain over every band is in the note "vco: local gain below 60 MHz/V at the ends of the bank".
