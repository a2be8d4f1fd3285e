Pump layout: offset sink drawn at twice its width
=================================================

**Failing case.** After the wire loads were set aside, LVS reported "xo1_fix is sg13_lv_nmos W=20.48 L=4 in the schematic and W=40.96 L=4 in the layout" (build/layout/drc2).

**Cause.** xo1_fix is one 20.48 um finger in the schematic, and the down mirror row splits it into two unit fingers so that it sits symmetrically about the row's centre. The row took each finger's width from the schematic's w/ng, so both fingers were drawn 20.48 um wide.

**Fix.** A mirror row shares a device's total width among the fingers that its order gives it. 160 devices then matched (build/layout/drc3).
