Oscillator decks: no operating point at slow with the tank kicked by .ic
=======================================================================

**Failing case.** With the threshold-following well taps, the loop bench's
oscillator deck found no operating point at slow in band 19 ("Transient op
failed, timestep too small" in xvco.xq1a), and the model bench's kick run of
the whole run of e0a2530 (band 28, 0.512 V) failed the same way on the new
oscillator at slow. Both decks held the tank bases 0.1 V either side of vbb
by an .ic. In the whole run of 4ef35d1 the same decks had failed at slow on
that oscillator.

**Cause.** The operating point with the bases held apart is a matter of
luck at the slow corner, and the oscillator is not what decides it. The loop's
oscillator deck was run in all 32 bands at 0.5 V for 0.3 ns, on the cells of
the whole run of e0a2530 with only the oscillator swapped, and then with the
buffer's collector loads of 2/1.3 um as well (development runs,
build/o2/sweep). The table gives the bands whose operating point failed.

=======================================  ==========================  ========  ========
Start, oscillator, buffer loads          Slow                        Typical   Fast
=======================================  ==========================  ========  ========
.ic 0.1 V, fixed taps, 2/1.6 um          3, 11, 14
.ic 0.1 V, tracking taps, 2/1.6 um       3, 7, 11, 15, 19, 23,       none      none
                                         27, 31
.ic 0.05 V, tracking taps, 2/1.6 um      17 of 32
.ic 0.1 V and rshunt=1e9                 18, 22, 26, 30              none      none
no .ic, tracking taps, 2/1.6 um          none                        none      all 32
no .ic, tracking taps, 2/1.3 um          none                        none      none
no .ic and noopiter, 2/1.6 um            none                        none      none
no .ic and noopiter, 2/1.3 um            none                        none      4, 5, 12, 13, 20,
                                                                               21, 28, 29
no .ic, noopiter, rshunt=1e9, 2/1.6 um   none                        all 32    all 32
no .ic, noopiter, rshunt=1e9, 2/1.3 um   none                        none      none
=======================================  ==========================  ========  ========

The fixed taps were run at slow only. Each failure starts with Newton's
first pass from a flat guess, after which dynamic gmin stepping, true gmin
stepping and source stepping all fail in the core pair or a receiver's HBT.
Nodesets of the core's nodes taken as shares of vcc, holding the oscillator
off with its enable until 0.1 ns, or ramping vcc from 0 V in 1 ns each left
failures at slow or typical. A transient operating point (ngspice optran)
failed at its first time point.

**Fix.** The loop's oscillator deck and the kick run start from the balanced
operating point with noopiter, and a differential current pulse of 2 mA for
80 ps (0.16 pC) between the tank nodes starts the oscillator. On the tracking
taps with 2/1.6 um loads this found the point in every band at every corner,
with the first level at 0.3 V (the band table's) and at 0.5 V. The tank
reaches 0.53 V of its 0.60 V swing within 1 ns, and the band frequencies at
slow agree with the .ic start within 0.1 MHz (bands 16, 17, 28 and 29).

**Runs.** The new start was run with the tracking taps and the 2/1.6 um
loads on copies of the decks of the whole run of e0a2530, with the
oscillator swapped (development runs under build/o2). Every run below started.

- The loop's oscillator fit at slow (bands 16, 17, 28, 29 and the band 28
  table), typical (16, 17, 19 and the band 19 table) and fast (16, 17, 9 and
  the band 9 table), and bands 18 and 19 at each corner.
- The kick run at typical, slow and fast, at that run's band and vctrl, and
  its noise runs at the three corners with the points of the new kick run. With
  the former oscillator's points the noise run at slow failed in three of its
  eight points, as held points from another oscillator must.
- The model bench's cold start, probe and band runs at typical, slow and
  fast, which keep their .ic start.
- The loop's start state (supply ramp, then operating point) in band 28 at
  slow.

**Open.** Which start converges turns on small changes of the circuit, as
the buffer's loads show in the table, so the present start holds for the
present circuit only and must be checked in every band after any change of
the oscillator or its loads. Solving the point from nodesets written by a
supply ramp, as the loop's start state does (failure note "Loop: no start
state with the new oscillator at typical and slow"), cut the failures but
did not end them. A 2 ns run with vcc ramped over 1 ns gave the nodesets,
and the deck's operating point then failed in band 4 at slow with the
2/1.3 um loads and in band 21 at typical with the 2/1.6 um loads, and with
noopiter in bands 2 and 6 at typical with the 2/1.6 um loads and in none with
the 2/1.3 um loads (all 32 bands at each corner, build/o2/sweep2). The well
taps hang from vcc through 34 kohm onto 0.94 pF per tap, so a 2 ns state
leaves them short of their point. The new start fails at fast in eight bands with the 2/1.3 um
buffer loads, so it does not cure the buffer's Vce (failure note "clkbuf:
pair Vce below the model range on the bias block"). The vco bench, the
model bench's band runs and the div bench keep their .ic start, which solves
once at the first band of each run. With the tracking taps it converged in
the vco bench at typical, slow, fast and the slow-and-cold crossing, and in
the div bench at slow and typical (build/o2_div_CORNER; quadrature 0.031 and
0.029 deg, quadrature_mc at typical 0.103 to 1.121 deg over 20 samples).
