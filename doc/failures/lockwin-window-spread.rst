lockwin: window shorter than the up pulse in lock at fast
==========================================================

**Failing case.** With pump offset code 3 the phase error in lock reaches
1.75 ns at the fast corner, and the up pulse is that error plus the PFD's reset
pulse of 150 to 300 ps. The lock window timed each of up and dn from its own
rising edge with an rppd and cap_cmim delay of 2.1 ns at typical. In the design
review (Review of the built loop, R16), a copy of the lockwin bench with one
error a cycle in 0.2 ns steps from 1.2 ns flagged from 1.6 ns at fast (none at
1.4 ns) and from 2.0 ns at typical (none at 1.8 ns). So at fast a few per cent
of the cycles in lock raise slip, 256 clean cycles never come and lock never
asserts. The old bench tried errors of 0, 0.3, 1.0 and 3.5 ns only and could not
see it. The present bench run on the old circuit gives these shortest errors
that flag, for a late and an early fb:

.. list-table::
   :header-rows: 1

   * - Corner
     - Late fb (ns)
     - Early fb (ns)
     - Run
   * - typical
     - 1.9
     - 2.1
     - build/old_lw/typical
   * - fast
     - 1.5
     - 1.7
     - build/old_lw/fast

**Cause.** The window must be longer than the longest up pulse in lock plus
0.4 ns, at least 2.45 ns, and shorter than half the reference period (4 ns),
so that a slip of 4.5 ns always flags. An rppd and cap_cmim product spreads
1.54 times from fast to slow, and a window of at least 2.45 ns at fast would be
3.8 ns at slow before any gate delay is added, with nothing left for the
comparator's own spread.

**Fix.** The window is now taken from the reference. A kit flop
(sg13g2_dfrbpq_1) samples up on the reference's falling edge, with up delayed
by two long-channel inverters, so a late fb flags once its up pulse outlasts
half the period less the reset pulse and the data path. dn rises before the
reference edge it belongs to, so a second flop samples it about 0.8 ns after
the falling edge, through an rppd and cap_cmim delay. Only that 0.8 ns spreads
with RC. slip is the OR of the two flops. It moves 0.4 to 2.1 ns after the falling
edge at slow and at slow and cold (build/dev_lw/sliptime) and holds until
the next one, as the lock logic expects. The static flops
also give every node a DC path, so the lock window no longer adds undriven
nodes to the operating point.

The lockwin bench now sweeps a late and an early fb from 0.9 to 4.5 ns in 0.2
ns steps and prints the shortest error of each sign that flags. Own rows
lockwin_window_min (at least 2.45 ns) and lockwin_window_max (at most 4.0 ns)
judge it, and lockwin_missed takes the 4.5 ns cases. The model bench fits the
model's window from a shorter run of the same deck at each corner.

**Runs.** Schematic, signoff sim, shortest flagging error of a late and an
early fb, and no missed, false or held pulse in any run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Late fb (ns)
     - Early fb (ns)
     - Run
   * - typical
     - 3.3
     - 3.1
     - build/lw_typical
   * - slow
     - 3.1
     - 2.9
     - build/lw_slow
   * - fast
     - 3.5
     - 3.3
     - build/lw_fast
   * - slow_cold
     - 3.1
     - 2.9
     - build/crossings/lockwin_slow_cold
   * - fast_hot_low
     - 3.3
     - 3.3
     - build/crossings/lockwin_fast_hot_low
   * - slow_mos_fast_rc
     - 3.3
     - 3.3
     - build/crossings/lockwin_slow_mos_fast_rc
   * - fast_mos_slow_rc
     - 3.5
     - 3.1
     - build/crossings/lockwin_fast_mos_slow_rc

The bench takes about 80 s of CPU a corner against 49 s before, because it
runs 44 reference cycles in place of 19.
