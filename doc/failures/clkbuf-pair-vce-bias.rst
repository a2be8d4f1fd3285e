clkbuf: pair Vce below the model range on the bias block
=========================================================

**Failing case.** With the div bench biased from the bias block, the conducting transistors of the clock buffers' input pairs fell to 0.369 V Vce at the slow corner, under the 0.4 V lower end of the npn13G2 model range. The same bench with the ideal 20 uA reference gave 0.423 V. No row covers this, and it was found in a copy of the div bench at slow that wrote out the node voltages (build/dbg). Each figure is the least Vce after 4 ns while the pair's input is at least 50 mV to one side.

**Cause.** The bias block gives 24.5 uA at slow, so the pair tail carries about 1.84 mA instead of 1.5 mA. With the high rppd of that corner the collector swing grew from 0.35 to 0.41 V, and a conducting device keeps only Vbe less the swing across it.

**Fix.** The collector loads were shortened from 2/1.6 um to 2/1.3 um. The pair now keeps 0.438 V at slow, with a 0.34 V swing at the outputs, close to what the ideal reference gave. At fast the pair keeps 0.63 V and the followers' peak Vbe on a rising edge is 0.945 V (div bench at a3fed0a, same method).

The table below lists the rows and the buffer figures on the bias block before and after the change, each from its bench on the schematic (``signoff sim signoff/stiquad.toml buf --corner CORNER``, mismatch with ``--samples 20`` at typical). The 2/1.6 um lines come from build/q_buf_mc and build/q_buf_CORNER at commit 81a039e, and the 2/1.3 um lines from build/q_buf_mc4 and build/q_buf4_CORNER at commit a3fed0a.

==============================  ==========  ==========  ==========
Figure                          Typical     Slow        Fast
==============================  ==========  ==========  ==========
duty, 2/1.6 um loads (%)        1.250       1.199       1.289
duty_mc, 2/1.6 um loads (%)     1.392 (s3)
duty, 2/1.3 um loads (%)        0.974       0.942       1.010
duty_mc, 2/1.3 um loads (%)     1.115 (s3)
edge, 2/1.3 um loads (ps)       17.5        19.6        15.8
two clkbuf currents (mA)        10.76       11.63       10.56
==============================  ==========  ==========  ==========

**Taken back.** In the whole run of 4ef35d1 and again in that of f709d7f the
loop bench at slow stopped in its first oscillator run (band 17, "Transient
op failed, timestep too small" on the tank's pair). The same deck from the
run folder of f709d7f found its operating point with the 2/1.6 um loads, and
with the 2/1.3 um loads when the tank's bases started 0.05 V in place of
0.1 V either side of vbb (build copies of the run folder, development runs).
The loads are back at 2/1.6 um, so the pair runs at 0.369 V of Vce at slow on
the bias block again, outside the npn13G2 model's range. This stands in
signoff/pending until a start of the loop's oscillator deck that holds in
every band is found with the shorter loads.

**Start of the oscillator decks.** The loop's oscillator deck now starts
from the balanced operating point with noopiter and a current kick (failure
note "Oscillator decks: no operating point at slow with the tank kicked by
.ic"). With the 2/1.3 um loads that start still failed at fast in bands 4, 5,
12, 13, 20, 21, 28 and 29, while the balanced point without noopiter, which
fails every band at fast with the 2/1.6 um loads, found every band at every
corner (all 32 bands at 0.5 V, development runs under build/o2/sweep). With
rshunt=1e9 added, the kicked start found every band at every corner with the
2/1.3 um loads and failed every band at typical and fast with the 2/1.6 um
loads. No start was found that holds with both loads, so the loads stay at
2/1.6 um.
