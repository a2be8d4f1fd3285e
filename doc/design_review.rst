.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and their cover
.. ----------------------------------------------------------------------------

=========================
stiquad design review
=========================

1 Plan review
=============

The plan was reviewed before any circuit was designed. Each finding below
came with a failing case worked by hand or by a short calculation. The table
gives the case, its severity, the fix taken and the test or run that covers
it, with its state in the current tree.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - DR1
     - A Kvco count over 1024 reference cycles reads 6 where 7.6 is true, so
       the trim sets a gain of 1.25 and 49.7 degrees of margin.
     - high
     - Windows of 16384 reference cycles, each started on a divider edge.
       Ratiometric voltage step. Kvco outside 60 to 120 MHz/V raises cal_fail.
     - Logic bench case window_phase, 36 runs over the window start phase
       at 60, 80 and 120 MHz/V, worst loop gain error 1.6 % (build/coord/logic).
       Met.
   * - DR2
     - At the slow corner every time constant grows 23.5 %, and a Kvco-only
       trim leaves 47.2 degrees.
     - high
     - Icp is vfrc_mid over an rppd Rref, so Icp times R1 holds. The filter
       carries a 3-bit capacitor trim (ctrim) that centres RC within 8 %.
     - Row phase_margin: 50.23, 44.91 and 50.05 deg at typical, slow and
       fast at the logic's trims and the pump's gain at crossover (model
       bench, whole run of 5752b0f), missed at slow (C22, signoff/pending).
   * - DR3
     - A 4 uA mismatch folds modulator noise, the fast corner moves the
       poles, and the filter resistors and control-port capacitance were
       missing, so the budget reached 1.59 ps.
     - high
     - RC trim, a pump offset current, control port of at most 0.3 pF and a
       filter placed on the realizable ladder.
     - Row jitter (model bench): 1.434, 1.542 and 1.611 ps at typical,
       slow and fast (whole run of 5752b0f), missed at slow and fast; row cport
       0.31 to 0.36 pF at its worst bias. Both stand in signoff/pending.
   * - DR4
     - A 256-cycle count cannot tell an open loop from lock.
     - high
     - lockwin flags a slip, lock needs 256 clean cycles, loss raises an
       interrupt and may relock.
     - Logic bench cases force_stuck, pump_dead, clamped_short and
       slow_drift (build/coord/logic). Met.
   * - DR5
     - The pump was characterised at trim 8 only, but runs from 50 to
       144 uA.
     - medium
     - cp bench at the lowest, nominal and highest trim at every corner,
       fed from the bias block.
     - cp bench prints mismatch at all three trims at every corner.
   * - DR6
     - Calibration runs the dividers to 3.5 GHz, but they were budgeted to
       3.36 GHz.
     - medium
     - Every divider is designed to 3.6 GHz at the slow corner.
     - mmd bench at 3.6 GHz, own row mmd_moduli at every corner.
   * - DR7
     - A two-point oscillator fit starts the loop 54 mV off at 1.59 times
       the gain, and a 0.5 ns step leaves the pump's range.
     - high
     - vco bench at 0.1 V steps, 0.2 ns phase step, 3 us run, preset vctrl
       from a local three-point fit.
     - loop bench at every corner.
   * - DR8
     - The longest run had no CPU budget.
     - medium
     - The loop bench characterises only the chosen band and prints its CPU
       time.
     - loop bench prints fit_cpu_s, settle_cpu_s, start_cpu_s and
       cycles_cpu_s at every corner.

2 Second review of the plan
===========================

A second reading of the plan found six more cases (S1 to S6). None was
simulated when it was found.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - S1
     - The RC measurement drives the pump into the supply (Icp times R1 is
       4.1 V), so it reads the wrong RC, and the node floats during a long
       count.
     - high
     - cal_up sources Icp/64, about 1.6 uA, from the trimmed reference, to
       ramp the filter from vfrc_lo to vfrc_hi for a comparator to time.
     - ramp bench on transistors at every corner (own row ramp_ratio), the
       ramp comparator's bench (rampcmp rows), and the logic bench's
       rc_ramp case.
   * - S2
     - With C2 near 0.3 pF a 0.6 ns error moves the pump node by 0.2 V, so
       the pump output leaves 0.30 to 0.90 V in fractional lock.
     - high
     - Swing budgeted at the pump output, offset included.
     - loop bench prints the pump node's extremes in lock (own rows
       pump_node_low and pump_node_high).
   * - S3
     - The pump mismatch rows are judged on the schematic, not on the
       extracted pump.
     - medium
     - A drawn pump with its own configuration of kind analog.
     - signoff/cp.toml, of kind analog, holds the pump drawn by
       layout/cp.py, with DRC, LVS and the mismatch rows on its extracted
       netlist.
   * - S4
     - A fixed offset current makes false slips at 120 MHz/V and too little
       offset at 60 MHz/V.
     - medium
     - The offset is a share of the trimmed pump current (4 % a code).
     - cp schematic, and the logic bench's lock and loss cases.
   * - S5
     - A feedback edge that leads the reference is not flagged by a window
       timed from the reference edge.
     - high
     - lockwin times each of up and dn from its own rising edge.
     - lockwin bench at every corner (own rows lockwin_missed and
       lockwin_false).
   * - S6
     - A 4-bit pump trim leaves up to 4.3 % gain error, over the 5 % budget
       with the Kvco count.
     - medium
     - The trim has 6 bits (1.56 uA steps), set by the logic from the gain
       at the expected lock voltage.
     - cp bench prints Icp at codes 0, 32 and 63.

3 Findings of the first closed loop
===================================

Closing the loop on the first-cut blocks found the cases below. Each has a
note in doc/failures.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - L1
     - The whole transistor loop takes about 42 ms of CPU a time point, so
       3 us would take over ten hours a corner.
     - high
     - The specification's replacement: a settling run with the oscillator
       and divider fitted at the corner, and ten reference cycles of the
       whole transistor loop started in lock.
     - loop bench at every corner, own rows loop_count and loop_correction.
   * - L2
     - The loop has no operating point with the TSPC divider in place.
     - medium
     - The bench solves the loop without the divider and holds every node
       with .ic lines, the CMOS part of the divider held low. Newton for
       that point starts from a power-up run (see C4).
     - loop bench.
   * - L3
     - The P word, changed on the divider's rising edge, races the first
       cell, which reads p0 up to 0.35 ns after that edge.
     - high
     - P is captured on the divider's falling edge.
     - Own row loop_count.
   * - L4
     - Above about 0.65 V the oscillator gain falls to 11 to 37 MHz/V, and a
       loop locked there rang for over 0.5 us.
     - high
     - PMOS varactors on a vdd tap ladder spread the gain over the range
       (see R3).
     - Own rows kvco_min and kvco_max (vco bench). kvco_min is still
       missed and listed in signoff/pending.
   * - L5
     - At the fast corner the lowest band reaches only 3.2015 GHz. More
       fixed tank capacitance stops the oscillator at the slow corner.
     - medium
     - A larger coil with a smaller fixed capacitor and bank (see R4).
     - Row range_low, met at every corner with 20 MHz to spare.
   * - L6
     - Sample 17 of the mismatch run gives a quadrature error of 2.37
       degrees, half of it from the oscillator's own duty error.
     - medium
     - Every npn13G2 of the divider, buffers and oscillator followers split
       into Nx=1 units (see R5).
     - Row quadrature_mc, met (1.33 degrees worst of 20).
   * - L7
     - After settling, the typical loop breaks into an oscillation near
       3 MHz, 291 ppm off after 3 us at 0.75 of the nominal gain and 926
       ppm at the nominal gain.
     - high
     - Static pump compensation (see R1).
     - Rows lock_typical and lock.

4 Review of the first loop
==========================

The first loop was reviewed by reading its netlists, benches and waveforms
and by rerunning its settling deck with single changes. The table gives
each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - The pump's compensator amplifiers take the pump output as their
       reference, slew on its per-cycle jumps, and the loop breaks into a
       limit cycle 291 ppm off.
     - high
     - Static compensation as in Design of Fractional-N Phase Locked Loop
       for X-Band Frequency, section III: a sense device on out feeds each
       compensator mirror, with no amplifier loop. Cascoded NMOS mirrors.
       The loop runs at the filter's nominal gain with offset code 3 (C1).
     - Rows lock_typical, lock, lock_point, pump_node_low and
       pump_node_high (loop bench). vcp and vcn are printed over the whole
       settling run. make loop-frozen holds them by 1 uF and gave a worst
       window within 15 % of the free pump's.
   * - R2
     - The pump was characterised in DC only, and the detector gain near
       zero error was about 1.6 in the loop.
     - high
     - Pulse bench of the PFD and pump together, whose charge curves the
       model reads.
     - Rows pulse_gain_low, pulse_gain_high, pulse_linearity and
       pulse_step_settle. The gain near zero was 1.6 to 1.8 of Icp on the
       schematic pump and is 0.53 to 1.53 on the drawn pump (C6), listed in
       signoff/pending with three attempts.
   * - R3
     - Band 17's local gain falls from 122 to 12 MHz/V across the range, so
       the trim leaves the gain 1.47 times nominal.
     - high
     - PMOS varactors with the gate on vctrl and taps from a vdd ladder.
       The trim is set from the gain at the expected lock voltage.
     - Own rows kvco_min and kvco_max. kvco_max is met. kvco_min (43 to 52
       MHz/V against 60) is listed in signoff/pending with three attempts.
   * - R4
     - The lowest band reaches only 3.2015 GHz at the fast corner.
     - medium
     - A 1.35 nH coil with a smaller fixed capacitor and bank, and a core
       that starts in every band at the slow corner.
     - Rows range_low and range_high at every corner.
   * - R5
     - Sample 17 of the mismatch run gives 1.76 degrees of quadrature
       error.
     - medium
     - npn13G2 devices of the divider, buffers and oscillator followers
       split into Nx=1 units, which the kit's mismatch model favours.
     - Row quadrature_mc (div bench, 20 samples).
   * - R6
     - The fast-corner transistor cycles start with the control voltage
       falling to 0.06 V and one wrong division.
     - medium
     - The reference is placed on the first regular division, the cycles
       start at the settled phase, and the PFD is held until 1 ns before
       the first reference edge.
     - Rows loop_count and loop_correction at every corner.
   * - R7
     - CI took 78 minutes, and a fresh machine had no pytest.
     - medium
     - xtrtol restores the truncation limit that XSPICE cuts, the settling
       run has a 200 ps step limit, the div and buf benches are cut to the
       cycles they need, and make installs what it uses through
       scripts/setup.sh.
     - .ci/run's printed wall time and the bench times in the README. The
       loop bench runs its ten transistor cycles beside the settling run
       (21 to 23 minutes a corner), the unit tests run beside the sign-off,
       and the whole .ci/run took 2511 s (41.9 minutes) on cde122d and
       2693 s (44.9 minutes) on c2840de, met with little to spare.
   * - R8
     - The loop's decks existed only inside a Python script.
     - low
     - Plain decks under benches/loop/ with .param lines that the script
       fills in.
     - The loop bench runs from those decks.
   * - R9
     - The loop was never closed on behavioural blocks.
     - medium
     - benches/loop/swap.sp with make targets loop-behavioural, loop-pfd,
       loop-pump and loop-frozen, outside sign-off.
     - Runs recorded in the failure note of the loop's oscillation.
   * - R10
     - The README's figures came from an earlier tree.
     - low
     - The results table is taken from a whole run of the tree it
       describes.
     - README section 2.
   * - R11
     - During the RC ramp the PFD pumps about 50 uA down against the 1.56
       uA of cal_up, so the ramp never ends.
     - high
     - The PFD has a hold port that keeps both flops in reset, driven by
       the sequencer through pfd_hold. The model gates the pump as it is
       drawn.
     - Row pfd_hold (lockwin bench, both signs of error), row ramp_ratio
       (ramp bench on transistors at every corner), and the logic bench's
       rc_ramp case.
   * - R12
     - A chord over 0.45 to 0.75 V sets the trim from 84.5 MHz/V where the
       loop runs on 113 MHz/V.
     - high
     - The logic measures the gain around the channel's expected lock
       voltage from counts at all three force taps, in 16384-cycle windows
       started on a divider edge.
     - Logic bench cases window_phase and band17_curve (loop gain within 5
       %).
   * - R13
     - A settled oscillator bench would take 91 CPU minutes a run.
     - high
     - Each band is swept by a ramp up and back down after a 4 ns dwell, so
       the settling lag cancels, in four transients of eight bands.
     - vco bench, 11 to 19 CPU minutes a corner against a target of 8.
   * - R14
     - A smaller limit cycle would pass every lock row.
     - high
     - The lock figure is the worst of the last four 64-cycle windows, and
       own row loop_tone holds the largest tone beyond 2 MHz in the
       oscillator's phase.
     - Rows lock and loop_tone at every corner. loop_tone misses at every
       corner with the drawn pump (C6), listed in signoff/pending.
   * - R15
     - The pump's planted fault stops reaching the simulation once the pump
       is drawn.
     - medium
     - The fault moved to signoff/cp.toml, where LVS of the drawn pump
       catches it. The layout fault cp_layout_dummy_gate sits beside it.
     - Faults cp_comp_wrong_side and cp_layout_dummy_gate of
       signoff/cp.toml.

5 Cases found while repairing the first loop
============================================

These cases were found while the findings above were repaired. The table
gives the figures that show each, and its state.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - C1
     - The loop bench runs with pump offset code 2 (8 % of Icp), the
       smallest that keeps the phase error on one side on the 3.30 GHz
       channel, while the model bench holds code 3 (12 %), which the filter
       design assumed. The jitter estimate's pump line grows with the
       offset sink's noise.
     - medium
     - Code 3 in both benches and in the bring-up code, which writes it to
       CONFIG at power-up. With code 2 the typical settling run crossed into
       the pump's excess charge near zero error and carried a -35.6 dBc tone
       at 2.93 MHz. With code 3 on the same deck the phase error stayed
       within 0.76 to 1.83 ns, and the tone fell to -44.3 dBc
       (build/loop/st/typ_off3, schematic pump).
     - loop and model benches, bring-up run.
   * - C2
     - The transistor ramp took 709 reference cycles at typical against the
       nominal of 680 that the filter's design values give, so the logic
       bench's rc_ramp case set ctrim 2 at the typical filter, and at slow
       the ramp was 1.283 of that nominal against the 1.30 that calibration
       accepts.
     - medium
     - RAMP_NOMINAL resets to 705, between the transistor ramp (709) and
       the model's typical fit (701). The ramp is then 1.006, 1.237 and
       0.783 of it at typical, slow and fast.
     - Row ramp_ratio (ramp bench) and the logic bench's rc_ramp case.
   * - C3
     - The slow-corner loop bench stopped in the oscillator fit: with the new
       oscillator, the start kick of 1.60 and 1.50 V on the bases, 0.27 V
       above vbb, failed the operating point in band 28.
     - high
     - The bases start 0.1 V either side of 0.565 vcc, near vbb, in
       benches/loop/vco.sp. Bands 16, 17, 28 and 29 at slow, 17 at typical
       and 6 at fast started with it in development runs.
     - loop bench at the slow corner.
   * - C4
     - With the new oscillator the whole transistor loop's start state has
       no operating point at typical (band 19) and slow (band 28), so the
       loop bench stops after its settling run and signoff records no loop
       figure at those corners.
     - high
     - The start state is solved in two runs: a 2 ns power-up transient with
       vcc ramped in 1 ns, whose end state seeds Newton as nodesets for the
       operating point. It converged at every corner in 1 to 3 minutes
       (build/loop/dev/q_CORNER), and the ten transistor cycles ran from it
       at typical and slow with no wrong division or correction
       (build/loop/ct).
     - Loop bench at every corner, rows loop_count, loop_correction and
       power.
   * - C5
     - LVS of the drawn pump refused the ten estimated wire loads of the
       schematic, which are ideal capacitors.
     - medium
     - The wire loads left analog/cp.sp, and the pump has its layout key in
       both configurations, so every bench simulates its extracted netlist.
       The pump's schematic fault moved to signoff/cp.toml, where LVS sees
       it (R15).
     - DRC, LVS and extraction in signoff/cp.toml, fault
       cp_comp_wrong_side.
   * - C6
     - The first drawn pump carries 3 pF of wiring, 115 fF on out and 115
       to 158 fF on pu, nb and x against the 15 to 30 fF that the
       schematic assumed. On it the pulse bench at typical gives a detector
       gain of 0.84 to 1.06 of Icp near zero error, a 60 ps dead zone and a
       12.7 ns settling after a step, and the
       settling runs give -39.6, -33.2 and -38.3 dBc tones at typical,
       slow and fast (whole run of c62bb76).
     - high
     - Open. A rework that wired the fast nets short (out 74 fF, x 63 fF)
       gave a detector gain of 1.87 to 2.00 of Icp and 12.8 ns of settling
       at typical, so the surplus charge near zero error comes from the
       pump's switching, which is to be changed before the wiring. The
       rework is not applied.
     - Pulse bench rows and loop_tone, listed in signoff/pending.
   * - C7
     - The model bench wrote its fit into model/fit/, so a CI run rewrote
       the committed typical fit while the logic bench and the bring-up run
       read it.
     - medium
     - The fit stays in the bench's run folder. make model copies the
       typical fit into model/fit/.
     - model bench.
   * - C8
     - At the slow-and-cold crossing (ss, -40 C) the lockwin and pulse
       benches find no operating point, because TSPC nodes of the PFD and
       lockwin have no DC path with the clocks low. At the same crossing
       kvco_min falls to 21.3 MHz/V, because the varactor well taps do not
       follow the PMOS threshold.
     - high
     - Operating point fixed, kvco_min open. The lock window samples with
       static kit flops, and every bench holds the PFD from power-up until
       1 ns before the first reference edge, as the sequencer does, so uy
       and dy are set through the precharge devices. The lockwin and pulse
       benches now run at slow and cold (windows 3.1 and 2.9 ns,
       pulse_gain_low 1.026). Weak keepers were tried first and taken out,
       because with keepers in both blocks the pulse deck at typical found
       no operating point. Well taps on a PMOS Vgs multiplier raised kvco_min
       at slow and cold to 57.8 MHz/V but were taken back (R17).
     - make crossings (doc/crossings.rst), listed in signoff/pending.
   * - C9
     - The pulse bench gives a detector gain near zero error of 1.62 to
       1.82 of Icp on the schematic pump. The PFD's first buffer stage drove
       a fanout near twelve, reached neither rail within a short pulse, and
       shortened the lagging pulse by up to 59 ps against the leading one.
     - high
     - Buffer stages at a fanout near three, reset RC cut from 16 to 3 fF so
       the pulse stays within 150 to 300 ps (failure note "PFD: short pulses
       narrowed in the output buffers").
     - pulse bench: no dead zone at any corner (whole run of 5e63dfb); the
       gain left is set by the pump (C10).
   * - C10
     - On the extracted pump the switch gates, 45 to 60 fF each with their
       wiring, were driven by library two-input gates and slewed for 250 to
       300 ps, the length of the shortest pulse, so the gain near zero
       stayed at 1.47 to 1.82 of Icp after C9.
     - high
     - The four gates are drawn as transistors in the pump, sized for the
       switch and its wiring (failure note "Pump: switch gates slewed
       through the whole pulse"). The gain near zero fell to 1.14 to 1.28 of
       the Icp taken at large errors (whole run of 5e63dfb), where the
       follower cannot hold x and the pump gives 5 to 8 % less; rows
       pulse_gain_high and pulse_linearity stay listed.
     - pulse bench at every corner, loop bench.
   * - C11
     - A circuit slip in a block that stays schematic must move a row of the
       model: R1 drawn at 0.5 um (the lock window's resistor width) doubles
       R1, the loop crosses over at 2.7 to 2.8 MHz near the filter's upper
       poles, and the phase margin falls to 34.6 deg at typical (model
       bench in a patched copy). The same slip at 2 um halves R1 and raises
       the margin to 71 deg, so it is no fault that the model row catches.
     - medium
     - [[fault]] lpf_r1_width, a patch to analog/lpf.sp whose first lines
       say it is a deliberate test bug.
     - faults check, row cold_start, where the model's cold start locks no
       channel at typical and fast (row phase_margin until it was missed at
       slow without the fault).

6 Review of the built loop
==========================

The loop of the whole run of 5e63dfb was reviewed by reading its netlists,
benches, failure notes and datasheet, by rerunning its sign-off on a clean
clone, and by numpy checks of the filter. The table gives each finding with
its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R16
     - With offset code 3 the up pulse in lock reaches some 1.95 ns at fast,
       and the RC-timed lock window flagged from 1.6 ns there (2.0 ns at
       typical), so lock could never assert at fast. The model fixed the
       window at 2.1 ns at every corner.
     - high
     - Two static kit flops sample up on the reference's falling edge and
       dn 0.8 ns after it, so the window follows the reference's half period
       and only 0.8 ns of it spreads with RC (failure note "lockwin: window
       shorter than the up pulse in lock at fast"). The model samples the
       same way, with the window fitted from a lockwin run at each corner,
       in the model bench and the loop bench's model step.
     - lockwin bench swept from 0.9 to 4.5 ns of both signs: windows of 2.9
       to 3.5 ns at the three corners and the four crossings (rows
       lockwin_window_min and lockwin_window_max, missed case at 4.5 ns).
       Own row lock_slips on the settling run: 0 at typical, slow and fast, with one slip in all 375 cycles of each run, at the phase step (whole run of 686ebc8), met; 0 at the slow-and-cold crossing (build/crossings/loop_slow_cold).
   * - R17
     - At slow and cold the oscillator's local gain falls to 21 MHz/V,
       because the varactor well taps do not follow the PMOS threshold, so
       calibration refuses about half the channels.
     - high
     - Open. Well taps on a 40 uA rppd ladder from vcc above a PMOS Vgs
       multiplier (1.78 times a diode's Vsg), with the coupling capacitors,
       varactors and fixed capacitor resized around it, raised the least
       gain at slow and cold from 21.3 to 57.8 MHz/V and kvco_min to 58.3,
       50.1 and 63.9 MHz/V at typical, slow and fast, but the port
       capacitance by about 10 % (0.366 to 0.388 pF). In the whole run of
       4ef35d1 the loop and model benches found no operating point for it at
       slow, so it was taken back (failure note "vco: well taps that follow
       the threshold too little"). That fault lay in the decks' .ic start,
       which now holds in every band (failure note "Oscillator decks: no
       operating point at slow with the tank kicked by .ic"). Tried again
       in the merged loop, the multiplier's noise on the varactor wells
       raised the oscillator's line from -118.8 to -113.3 dBc/Hz at 1 MHz
       at typical, and the taps' curve moved the slow lock point from
       0.514 to 0.454 V, where loop_tone and model_agreement missed, so the
       taps were taken back again until they carry a noise filter. What remains beyond the threshold is the
       gain's cube law across the bank (about 1.6 from band 0 to 31), for
       which varactor cells switched in with the upper band bits are the
       next step.
     - Rows kvco_min and cport, listed in signoff/pending; crossings in
       "stiquad crossing runs", section 7.
   * - R18
     - The model bench's filter left out the pump's output capacitance of
       about 0.2 pF, so phase_margin was some 4 deg optimistic and the
       modulator's jitter line pessimistic.
     - high
     - The filter is placed with the pump's output (0.18 pF) in C2 and the
       oscillator's port (0.23 pF) in C3, its total capacitance held at the
       calibration's nominal ramp, and the model bench measures the pump's
       port capacitance at each corner (failure note "Filter: placed without
       the pump's output capacitance").
     - The model bench measures the pump's port (0.19 to 0.20 pF) and the
       comparators' load (0.088 pF) at each corner. Row phase_margin: 50.23,
       44.91 and 50.05 deg (whole run of 5752b0f), missed at slow (C22).
   * - R19
     - The oscillator, quadrature-divider and buffer benches bias their
       blocks differently from the loop, by 0.63 to 1.33 times the bias
       block's current.
     - medium
     - The vco bench, the model bench's oscillator runs and the div and buf
       benches take their references from the bias block, with the
       receivers' diodes on the outputs whose blocks are not in the bench,
       and the div bench hangs the first divider cell and its converter on
       the tank nodes as the top level does (failure notes "vco: bench bias
       unlike the loop's" and "qdiv: divider bench operating point fails
       with the bias block"). On the oscillator of 9bdf2f6 the vco bench
       agreed with the loop's oscillator deck within 0.5 MHz at 0.6 V at
       slow and fast.
     - Rows range_low, range_high, band_overlap, quadrature,
       quadrature_mc, duty and duty_mc
       on the bias block. The mmd bench still biases its divider cell from
       a 20 uA mirror (signoff/pending, bench_bias).
   * - R20
     - A loop calibrated hot cannot follow the oscillator's drift of 14 to
       17 MHz as the die cools.
     - medium
     - The lock point stays at vfrc_mid, and a window comparator on vctrl
       (vwatch, taps at 5/16 and 11/16 of vdd) lets the sequencer step the
       band by one, or relock at an end band, with the band_step interrupt.
     - Temperature case of the logic bench on the slow fit, 125 to -40 C
       and back: a step each way, lock lost for at most 4449 cycles against
       5000 (commit d071e6b). Rows vwatch_low and vwatch_high met at every
       corner on the schematic. vwatch is placed in the top level, and the
       loop bench's settling run drives the logic's watch synchronizer from
       it: row lock_watch, 0 cycles in the last 256 at typical and slow
       (build/vw_loop_typical and build/vw_loop_slow, commits 5d872fd and
       7a39632, which run the same decks).
   * - R21
     - The model bench took the pump's current from its DC curves, so the
       folding line and the spur row left out the switching.
     - medium
     - The model bench runs the PFD and pump under pulses at the trim and
       lock voltage that most channels use, and the model adds the switching
       charge per cycle by lead; the offset share comes from the same run, as
       in the loop bench's model step (scripts/pump_pulse.py serves both).
     - Rows jitter and fractional_spur, with the switching table of the
       pulse run swung into the filter and scaled to the tone run's gain at
       crossover (C12, C22): jitter 1.434, 1.542 and 1.611 ps, folding lines
       0.320, 0.450 and 0.959 ps, fractional_spur -49.90, -49.82 and
       -52.38 dBc (model bench, whole run of 5752b0f); jitter missed at slow and fast
       (signoff/pending).
   * - R22
     - While one side of the pump conducted alone, the steering node x took
       the idle side's whole current and moved 110 to 180 mV, so the pulsed
       up and down slopes differed by 6 to 13 uA at the range ends.
     - high
     - A replica of each side's current is switched onto x while that side
       conducts, so x carries no net current in any switch state, and each
       steering gate waits for its output switch (failure notes "Pump: idle
       current drawn from the steering node during one-sided pulses" and
       "Pump: steering switch off before the output switch is on").
     - Own row pulse_mismatch: 1.36, 2.31 and 2.04 uA at typical, slow and fast (whole run of 686ebc8), met; x within 24 to 43 mV of out. pulse_gain_high (1.16, 1.21, 1.12), pulse_linearity (14.3, 17.3, 11.2 %) and pulse_step_settle (12.7, 16.0, 12.9 ns) are still missed and listed in signoff/pending.
   * - R23
     - The offset's up pulse saws the pump node at 125 MHz, a reference
       spur of -52.1 dBc at typical, which no row covered.
     - medium
     - The third pole moved from about 24 to 9.3 MHz within the margin,
       which takes 10 dB more off the saw at 125 MHz from the pump node to
       vctrl. A sink switched on for a fixed window each cycle is recorded
       as an attempt (failure note "Loop: reference spur above -60 dBc").
     - Own row ref_spur on the settling run: -58.4, -60.6 and -56.8 dBc at typical, slow and fast (whole run of 686ebc8), missed at typical and fast; -60.5, -62.1 and -58.4 dBc with vwatch's input capacitance on vctrl (whole run of cde122d), missed at fast and listed in signoff/pending. The windowed sink, tried on the schematic, took 8.7 dB off the ripple at typical but its charge moved by -33 to +39 % over the corners, so it is not applied.

7 Cases found while repairing the built loop
============================================

These cases were found while R16 to R23 were repaired. The table gives the
figures that show each, and its state.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - C12
     - With the filter's smaller C2 each up pulse moves the pump output by
       some 0.2 V, and the mirror drains that the switches hang on out take
       part of the charge. The pulse run behind the model held out with a
       source, so the model step disagreed with the settling run by 23.9,
       27.8 and 21.9 % at typical, slow and fast (build/pre/loop_CORNER, a
       run of the merged tree before this fix).
     - high
     - The loop bench's pulse run drives the filter at the trim in use,
       charged to the lock voltage, and its model step takes that run's
       switching charge (failure note "Model: pulse run with the pump output
       held"). The model bench's pulse run drives the filter too, with its
       leads taken in turn either side of the zero lead so that the pump
       node's mean stays at the lock voltage. The locked settling run, run
       again with the pump's output current saved, confirms its slope of
       about half the held one (failure note "Model: pump gain halved under
       the modulator's excursions"). The phase margin and the linear jitter
       lines still take the pump's DC gain (signoff/pending, model_fit_gaps).
     - Row model_agreement: 6.19, 14.79 and 8.29 % (whole run of 686ebc8), met. Slope of charge against lead over the last 256 cycles of the settling run 46.9, 40.8 and 68.4 uA, swung pulse run 46.2, 39.5 and 66.8 uA, held pulse run 89.4, 77.9 and 121.3 uA at typical, slow and fast (build/pumpfit/CORNER).
   * - C13
     - At slow the loop crosses over at 1.80 to 1.88 MHz, 6 to 10 % below
       the 2.0 MHz of the plan, because the pump gives 81 uA at trim 32
       against 95 uA at typical and the trim logic takes the nominal current
       a code (model bench, whole run of 686ebc8).
     - medium
     - Open. With the pump's gain at crossover the loop crosses at 1.34 to
       1.64 MHz at every corner (R24).
     - Rows loop_fc_low and phase_margin, listed in signoff/pending.
   * - C14
     - With the idle-current replicas each zero-error pulse kicks x by some
       10 mV, as wide as the settling band, so pulse_step_settle grew from
       7.5 to 10.3 ns to 12.7 to 16 ns (build/r2).
     - medium
     - Open. A narrower up replica diode moved the worst case from 0.60 to
       0.30 V and was taken back (failure note "Pump: steering switch off
       before the output switch is on").
     - Row pulse_step_settle, listed in signoff/pending.
   * - C15
     - On the bias block's 24.5 uA at slow the clock buffer's input pair
       conducts at 0.369 V of Vce, under the 0.4 V of the npn13G2 model's
       range (0.423 V on the ideal 20 uA reference the buf bench took).
     - medium
     - Open. Collector loads shortened from 2/1.6 to 2/1.3 um kept the pair
       at 0.438 V at slow, but the loop bench's oscillator deck then found
       no operating point in band 17 at slow, so they were taken back
       (failure note "clkbuf: pair Vce below the model range on the bias
       block"). No start of the oscillator decks was found that holds in
       every band with both loads.
     - Buf bench's device limits at slow, listed in signoff/pending
       (clkbuf_vce).
   * - C16
     - Held from power-up, the pump's pulse bench runs at every crossing,
       and at fast and hot with low supply its pulsed up and down slopes
       differ by 4.24 uA, over the 4 uA of pulse_mismatch (107.3 against
       103.1 uA at out 0.30 V).
     - medium
     - Open. At each end of the range the side whose mirror has the least
       headroom gives less charge under pulses (0.90 V: 103.4 up against
       106.8 uA down), while the DC sweep holds both within 1.31 uA. It is
       the switching gap of C14 and pulse_linearity, wider at 1.14 V and
       125 C, and closes with it.
     - Pulse bench at fast_hot_low (build/xp_fhl, pump of e0a2530), listed
       in signoff/pending (crossing_pulse_mismatch).
   * - C17
     - The vctrl watch trips on the modulator's ripple where the rule asked
       for 256 cycles in a row past a tap, so it never acted in the
       temperature ramp.
     - medium
     - An up-down counter of cycles past a tap, acting at 255 (failure note
       "Logic: the watch on vctrl never tripped under the modulator's
       ripple").
     - Logic bench cases temperature_slow and temperature_typical: lock
       lost for at most 66240 cycles a band step, which now measures the
       gain again (R29), no recalibration.
   * - C18
     - The filter's R1 times C1 was judged only inside the loop and the
       model, so a filter drawn outside the reach of its capacitor trim
       showed up as a lost phase margin after a 13-minute model run, and
       never by the block itself.
     - low
     - Filter bench (benches/lpf.sp): R1 C1 of every ctrim code from the
       ratio of the inner node to the input at 90 kHz, against the plan's
       1.7698 us. Own row lpf_rc_trim at most 8 % at the nearest code, the
       loop budget's RC after trim (architecture, section 4). Fault
       lpf_c1_plate (a fixed C1 plate left out) is caught there at fast.
     - Rows lpf_rc_trim: 0.08, 3.21 and 2.05 % at typical, slow and fast,
       codes 3, 0 and 7 (build/lpf_CORNER, commit 7cef269).
   * - C19
     - The mmd bench biases its divider cell from a 20 uA mirror, not the
       bias block (R19, bench_bias).
     - low
     - Open. With the bias block the bench, which starts from zero because
       the TSPC nodes have no operating point, saw the block still starting
       after 20 ns (failure note "mmd bench: the bias block does not start
       under uic").
     - Listed in signoff/pending (bench_bias).

8 Review of the loop in lock
============================

The tree of 18d6685 was reviewed by reading its netlists, benches, logic and
failure notes, by rerunning the whole sign-off on a clean clone, and by runs
of the model bench's own decks at typical. The table gives each finding and
its state in the current tree.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R24
     - In lock the pump gives about half its held charge per unit lead
       (46.0 against 89.6 uA per ns at typical), so the loop crosses over
       near 1 MHz and the pump's jitter line is referred through half the
       gain.
     - high
     - Open. A pump whose charge into the filter stays within 15 % of its
       held value. The model bench now takes the pump's gain at crossover
       from a lead swept at fref/64, 0.70 to 0.76 of the held slope. A
       PFD down window raised it to 0.89 but folded the modulator (failure
       note "PFD down window").
     - Rows pump_lock_gain, loop_fc_low and loop_fc_high on the model bench,
       and pulse_lock_gain on the pulse bench (0.723, 0.750 and 0.718 of
       the held slope); pump_lock_gain, pulse_lock_gain and loop_fc_low
       listed in signoff/pending.
   * - R25
     - The pump's noise in lock is mostly its bias chain's, and the estimate
       gated the both-on spectrum where the up side conducts alone.
     - high
     - Open. Keep the bias chain's noise out of the mirrors in the loop band.
     - Rows pump_noise_up and pump_noise_idle on the cp bench, 32.45 and
       4.413 pA/rtHz at typical against 12 and 2.5, missed at every corner
       and listed in signoff/pending with jitter.
   * - R26
     - loop_tone at the slow-and-cold crossing (-36.8 dBc) was not on the
       pending list.
     - medium
     - Listed in signoff/pending until a rerun meets it.
     - Loop bench at slow_cold and fast_hot_low on the present pump (crossing
       record section 6): -35.2 dBc at slow_cold, listed in signoff/pending.
   * - R27
     - The benches set the trim from the fitted curve's local slope, while
       the logic sets it from three tap counts, so the loop rows are taken
       at trims that the chip does not set.
     - high
     - Partly. The model bench's cold start and the cal bench run the
       logic's own calibration; the loop bench and the model's plan keep
       their own trim rule.
     - Row trim_gain_error on the model bench, 11.5, 10.8 and 16.2 % against
       5, listed in signoff/pending.
   * - R28
     - The vctrl watch and the accepted lock window are set on vctrl while
       the pump node saws about it.
     - medium
     - Open.
     - Settling runs at each watch tap and trim 63 (make watch-taps): the
       node reaches 0.208 to 0.218 V at the low tap and 0.921 to 1.072 V at
       the high tap, listed in signoff/pending (watch_taps).
   * - R29
     - A band step keeps the trim while the gain at the new lock point
       differs (1.26 times at typical).
     - medium
     - A band step measures the gain at the three taps of the new band and
       sets the trim again, keeping ctrim, so lock is lost for 0.53 ms a
       step instead of 40 us.
     - Row step_gain_error on the logic bench's temperature ramps (typical
       and slow fits): 18.84 % against 5, 24.3 % with the trim kept; the
       rest is the tap reading's own error (R27), listed in signoff/pending.

9 Cases found after the review of the loop in lock
==================================================

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - C20
     - Fast devices at 125 C and vdd 1.26 V: calibration refused 9 of 35
       channels (cause 5), the lower half of each band too flat for the
       trim.
     - high
     - Second try on the other bracketing band; quotients up to 5 % past
       the trim's reach take its end code.
     - Rows cal_refused_hot and cal_refused_cold; make cal-crossings.
   * - C21
     - The datasheet claimed the trim product within the 3 % of two counts;
       the bend term multiplies a one-edge error.
     - low
     - Section 6.4 and the sequencer's comment narrowed.
     - Read.
   * - C22
     - With the pump's gain at crossover (0.70 to 0.76 of DC, 2 to 5 deg
       lag), the logic's trims, the comparators on vctrl and the PFD's
       delay, the margin is 44.9 deg at slow.
     - high
     - Open. A filter re-placed at the same reference spur gains 0.6 deg;
       50 deg needs 4.6 dB more spur. Exact trims give 46.9 deg at slow.
     - Row phase_margin, listed in signoff/pending.
   * - C23
     - The model bench's corners take 30.1 to 33.4 minutes beside the rest
       of the sign-off, past its former 30-minute time-out; in the whole run
       of 9be394a the faults check found cold_start failing without the R1
       fault.
     - high
     - The tone run starts as the oscillator's bands end; the model and vco
       benches' time-outs are 60 minutes.
     - Whole run of 5752b0f: model corners 30.1 to 33.4 minutes, cold_start
       0 at every corner, faults 4 of 4; ci_time listed in signoff/pending.
   * - C24
     - Fast devices at 125 C: a 0.1 MHz channel sweep finds holes above each
       band's vfrc_hi frequency that the grid misses (28.7 MHz refused with
       chords 0.88 of the bench's).
     - high
     - A band too flat for the trim is taken at the end code when the other
       band cannot hold the channel.
     - Rows cal_span_hot, cal_span_hot_low, cal_span_cold; logic bench
       flat_band; make cal-crossings.
   * - C25
     - The model bench stopped at both crossings: at slow_cold the pulse
       run's operating point failed on the HBT receivers and the oscillator
       start had not settled in 80 ns, at fast_hot_low trap stopped in the
       oscillator probe.
     - medium
     - Nodesets on the receivers, a start run again at twice its length
       while the amplitude creeps, and oscillator decks run again with trap
       damped after a time-step stop.
     - make crossing-model: cold start 0 channels at both crossings
       (crossings record section 8).
   * - C26
     - The model's cold shift, 14 to 17 MHz uniform in vctrl, came from the
       vco bench's range ends, while at vfrc_mid the model bench's fits
       shift by 20 to 22 MHz.
     - medium
     - model/cold_shift.py takes the shift of each grid point from the slow
       and slow_cold fits; the logic bench judges the gain on the shifted
       curve.
     - Logic bench temperature cases; step_gain_error 18.84 %, listed in
       signoff/pending.
   * - C27
     - Fast devices, 125 C, high supply: 3216.6 to 3218.4 MHz refused, band
       4's quotient past 127.
     - high
     - Lock point a quarter chord past the taps; flat band to quotient 158.
     - Rows cal_span_hot_flat, cal_span_hot_low_flat, cal_span_cold_flat;
       logic bench reach_band, flat_band.
   * - C28
     - CI did not end 8a44037 within its 7200 s; the spec check is bound by
       CPU and the logic bench passed its 30 minutes at a load of 17 to 19.
     - high
     - Cal testbench in C++, flow with padded cells, tone run with KLU at
       200 ps, pulse and vco benches with KLU, long benches first, logic
       time-out 60 minutes.
     - Whole run of ab3e23e, 7695 s; ci_time listed in signoff/pending.
