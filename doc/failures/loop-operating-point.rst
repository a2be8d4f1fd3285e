Loop: no operating point with the divider in place
==================================================

**Failing case.** The whole transistor loop stopped at its operating point after gmin and source stepping failed, with or without .ic lines. The same deck without the divider converged. A 10 Gohm shunt on every node (rshunt) did not help either: after 6 CPU minutes the solution was NaN, with the tank's HBT named as the trouble.

**Cause.** The TSPC cells of the divider hold nodes that only gates and junctions touch, and with the oscillator at rest the chain has no unique DC state. A start from zero (uic) failed too, because the oscillator's internal nodes then started far from their bias. An .ic line does not hold a node in a plain op, so a start deck that held the filter by .ic left the pump output floating and failed as well. With the divider's bias input left open the start state put it at vdd, and the transistor run then needed 5 minutes of gmin stepping and stopped after 8.5 ns.

**Fix.** benches/loop/start.sp solves the loop with the divider cut after its CML cell and converter, fb held low, the pump output and filter held at the preset by sources, and the PFD held by its hold port. ngspice writes that state as .ic lines (wrnodev), and benches/loop/cycles.sp includes them. The TSPC cells and the retime flop are held low by a written list of their nodes, and fb high. The PFD stays held until 1 ns before the first reference edge, so the run starts with no pump pulse.
