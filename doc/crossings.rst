.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ----------------------------------------------------------------------------

==============================
stiquad crossing runs
==============================

1 Corners
=========

The three corners of sign-off pair slow transistors with slow passives, heat
and low supply, and fast transistors with fast passives, cold and high supply.
The crossing runs take each block's shortest bench to the combinations that
those corners leave out but the specification's ranges allow. They are not
part of CI. The configuration ``crossings/stiquad_crossings.toml`` includes
the sign-off configuration, so its cells, benches, rows and ``[spice]``
settings are the same, and adds four corners of its own:

- ``slow_cold``: ss transistors, wcs rppd, cmim and HBT, -40 C, vdd 1.14 V,
  vcc 2.375 V.
- ``fast_hot_low``: ff transistors, bcs rppd, cmim and HBT, 125 C, vdd
  1.14 V, vcc 2.375 V.
- ``slow_mos_fast_rc``: ss transistors and wcs HBT with bcs rppd and cmim,
  27 C, vdd 1.2 V, vcc 2.5 V.
- ``fast_mos_slow_rc``: ff transistors and bcs HBT with wcs rppd and cmim,
  27 C, vdd 1.2 V, vcc 2.5 V.

``make crossings`` runs every bench below with ``signoff sim`` at
``--samples 0``, two runs at a time, each on one ngspice thread, and ends
non-zero when a run fails or a row is missed. ``crossings/run.sh vco
slow_cold`` repeats the runs that match every word given. The oscillator runs
its whole bench, because a bench limited to the end bands would need a second
copy of its measurements. The multi-modulus divider runs only with slow
transistors and fast capacitors, and the pump's pulse bench only at the two
low-supply crossings, because each takes 5 to 10 minutes. No loop or model
bench is run.

Like sign-off, ``signoff sim`` takes the pump from its extracted layout once
``build/gds/cp.gds`` exists, and every other block from its schematic with
estimated wire loads. ``SCHEMATIC=1 make crossings`` takes every block from
its schematic and writes to ``build/crossings/schematic/``.

2 Results
=========

The table gives every crossing run. Every figure comes from schematics with
estimated wire loads, except the pump's, whose schematic lost its wire loads
when the pump was drawn. The pump benches (cp, ramp and pulse) were run with
``SCHEMATIC=1``, because the pump's layout was redrawn while the runs went on
and each extracted run saw another draw. The other runs come from ``make
crossings``, where the pulse bench at slow and cold, which stops in the PFD
and lock window before the pump matters, had the extracted pump. The vco runs
used the vco bench as it stood before its measurements were moved to
``benches/lib``. Each run's folder is under ``build/crossings/``, and limits are
those of the specification's rows.

.. list-table::
   :header-rows: 1
   :widths: 9 8 15 44 12 12

   * - Block
     - Bench
     - Crossing
     - Figures (limit)
     - Verdict
     - Run
   * - vco
     - vco
     - slow_cold
     - range_low 2.883 GHz (at most 3.20), range_high 3.397 GHz (at least
       3.36), band_overlap 79.7 % (at least 25), kvco_min 21.3 MHz/V (at
       least 60), kvco_max 89.6 MHz/V (at most 120), cport 0.315 pF (at
       most 0.3)
     - kvco_min, cport missed
     - vco_slow_cold
   * - vco
     - vco
     - fast_hot_low
     - range_low 3.158 GHz, range_high 3.707 GHz, band_overlap 110.4 %,
       kvco_min 39.5 MHz/V, kvco_max 112.3 MHz/V, cport 0.339 pF
     - kvco_min, cport missed
     - vco_fast_hot_low
   * - vco
     - vco
     - slow_mos_fast_rc
     - range_low 3.165 GHz, range_high 3.717 GHz, band_overlap 102.3 %,
       kvco_min 43.6 MHz/V, kvco_max 99.8 MHz/V, cport 0.320 pF
     - kvco_min, cport missed
     - vco_slow_mos_fast_rc
   * - vco
     - vco
     - fast_mos_slow_rc
     - range_low 2.875 GHz, range_high 3.391 GHz, band_overlap 97.0 %,
       kvco_min 37.1 MHz/V, kvco_max 96.5 MHz/V, cport 0.348 pF
     - kvco_min, cport missed
     - vco_fast_mos_slow_rc
   * - div23 chain
     - mmd
     - slow_mos_fast_rc
     - mmd_moduli 0 (at most 0), moduli 16 to 31 at 3.6 GHz
     - met
     - mmd_slow_mos_fast_rc
   * - cp
     - pulse
     - slow_cold
     - no operating point, no figure (pulse_gain_low, pulse_gain_high,
       pulse_linearity, pulse_step_settle)
     - failed to run
     - pulse_slow_cold
   * - cp
     - pulse
     - fast_hot_low
     - pulse_gain_low 1.742 (at least 0.95), pulse_gain_high 1.859 (at
       most 1.05), pulse_linearity 91.9 % (at most 5), pulse_step_settle
       5.53 ns (at most 8)
     - pulse_gain_high, pulse_linearity missed
     - schematic/pulse_fast_hot_low
   * - cp
     - cp
     - slow_cold
     - pump_mismatch 1.342 uA (at most 4, stretch at most 1)
     - met, stretch missed
     - schematic/cp_slow_cold
   * - cp
     - cp
     - fast_hot_low
     - pump_mismatch 1.313 uA
     - met, stretch missed
     - schematic/cp_fast_hot_low
   * - cp
     - cp
     - slow_mos_fast_rc
     - pump_mismatch 1.193 uA
     - met, stretch missed
     - schematic/cp_slow_mos_fast_rc
   * - cp
     - cp
     - fast_mos_slow_rc
     - pump_mismatch 0.830 uA
     - met
     - schematic/cp_fast_mos_slow_rc
   * - qdiv
     - div
     - slow_cold
     - quadrature 0.0079 deg (at most 1.5)
     - met
     - div_slow_cold
   * - qdiv
     - div
     - fast_hot_low
     - quadrature 0.0134 deg
     - met
     - div_fast_hot_low
   * - qdiv
     - div
     - slow_mos_fast_rc
     - quadrature 0.0091 deg
     - met
     - div_slow_mos_fast_rc
   * - qdiv
     - div
     - fast_mos_slow_rc
     - quadrature 0.0306 deg
     - met
     - div_fast_mos_slow_rc
   * - clkbuf
     - buf
     - slow_cold
     - duty 1.465 % (at most 2)
     - met
     - buf_slow_cold
   * - clkbuf
     - buf
     - fast_hot_low
     - duty 0.962 %
     - met
     - buf_fast_hot_low
   * - clkbuf
     - buf
     - slow_mos_fast_rc
     - duty 0.978 %
     - met
     - buf_slow_mos_fast_rc
   * - clkbuf
     - buf
     - fast_mos_slow_rc
     - duty 1.539 %
     - met
     - buf_fast_mos_slow_rc
   * - lockwin, pfd
     - lockwin
     - slow_cold
     - no operating point, no figure (lockwin_missed, pfd_hold,
       lockwin_false)
     - failed to run
     - lockwin_slow_cold
   * - lockwin, pfd
     - lockwin
     - fast_hot_low
     - lockwin_missed 0, pfd_hold 0, lockwin_false 0 (each at most 0)
     - met
     - lockwin_fast_hot_low
   * - lockwin, pfd
     - lockwin
     - slow_mos_fast_rc
     - lockwin_missed 0, pfd_hold 0, lockwin_false 0
     - met
     - lockwin_slow_mos_fast_rc
   * - lockwin, pfd
     - lockwin
     - fast_mos_slow_rc
     - lockwin_missed 0, pfd_hold 0, lockwin_false 0
     - met
     - lockwin_fast_mos_slow_rc
   * - cp, bias
     - ramp
     - slow_cold
     - ramp_ratio 1.249 (0.75 to 1.30)
     - met
     - schematic/ramp_slow_cold
   * - cp, bias
     - ramp
     - fast_hot_low
     - ramp_ratio 0.783
     - met
     - schematic/ramp_fast_hot_low
   * - cp, bias
     - ramp
     - slow_mos_fast_rc
     - ramp_ratio 0.842
     - met
     - schematic/ramp_slow_mos_fast_rc
   * - cp, bias
     - ramp
     - fast_mos_slow_rc
     - ramp_ratio 1.170
     - met
     - schematic/ramp_fast_mos_slow_rc
   * - rampcmp
     - rampcmp
     - slow_cold
     - rampcmp_threshold 1.109 mV (at most 5), rampcmp_delay 21.3 ns (at
       most 40)
     - met
     - rampcmp_slow_cold
   * - rampcmp
     - rampcmp
     - fast_hot_low
     - rampcmp_threshold 0.727 mV, rampcmp_delay 14.1 ns
     - met
     - rampcmp_fast_hot_low
   * - rampcmp
     - rampcmp
     - slow_mos_fast_rc
     - rampcmp_threshold 0.918 mV, rampcmp_delay 16.8 ns
     - met
     - rampcmp_slow_mos_fast_rc
   * - rampcmp
     - rampcmp
     - fast_mos_slow_rc
     - rampcmp_threshold 1.279 mV, rampcmp_delay 23.4 ns
     - met
     - rampcmp_fast_mos_slow_rc

3 Findings
==========

The oscillator's range and band overlap hold at every crossing, with the top
of the slow and cold range 37 MHz above 3.36 GHz. The rows kvco_min and cport
are missed at every corner of sign-off as well, but the crossings are the
worst case of kvco_min. At slow and cold it falls to 21.3 MHz/V against
43.4 MHz/V at the slow corner, because the varactor taps do not follow the
PMOS threshold (failure note "vco: varactor gain leaves the 0.45 to 0.75 V
window at the crossings").

In these runs the lockwin bench and the pump's pulse bench found no
operating point at slow and cold, so the rows lockwin_missed, pfd_hold,
lockwin_false and the four pulse rows had no figure there. The TSPC nodes of
the PFD and the lock window had no DC path with the clocks low, and at ss and
-40 C their leakage was too small to set them (failure note "lockwin: no
operating point at slow and cold"). Both benches now run there (section 5).

The pump schematic stays within its 4 uA at every crossing, with 1.34 uA at
slow and cold. The extracted runs of ``make crossings``, each on another draw
of the layout, gave 0.85 to 2.07 uA, and must be repeated once the layout is
settled. At fast and hot the pulse bench misses pulse_gain_high and
pulse_linearity, which are missed at every corner of sign-off too, and meets
pulse_gain_low and pulse_step_settle. The calibration ramp at slow and cold runs 1.249 times its nominal,
0.051 inside the upper limit of 1.30. The quadrature divider, the buffers,
the ramp comparator and the multi-modulus divider at 3.6 GHz with slow
transistors and fast capacitors hold their rows with margin.

``make crossings`` took 47 minutes of wall time without the pulse bench at
fast and hot, which took 9 to 13 minutes more, on a machine shared with other
work. The oscillator bench took 16 to 20 minutes a crossing.

4 Pump benches after the PFD and pump repairs
=============================================

The cp, ramp and pulse benches were run again with ``crossings/run.sh cp``,
``crossings/run.sh ramp`` and ``crossings/run.sh pulse`` on the tree of
5e63dfb, with the extracted pump of that revision (resized PFD buffers, switch
gates drawn as transistors, short fast nets). Each run's folder is
``build/crossings/BENCH_CROSSING``. The table gives the results.

.. list-table::
   :header-rows: 1
   :widths: 10 18 52 20

   * - Bench
     - Crossing
     - Figures (limit)
     - Verdict
   * - cp
     - slow_cold
     - pump_mismatch 1.307 uA (at most 4, stretch at most 1)
     - met, stretch missed
   * - cp
     - fast_hot_low
     - pump_mismatch 1.304 uA
     - met, stretch missed
   * - cp
     - slow_mos_fast_rc
     - pump_mismatch 1.155 uA
     - met, stretch missed
   * - cp
     - fast_mos_slow_rc
     - pump_mismatch 0.847 uA
     - met
   * - ramp
     - slow_cold
     - ramp_ratio 1.265 (0.75 to 1.30)
     - met
   * - ramp
     - fast_hot_low
     - ramp_ratio 0.793
     - met
   * - ramp
     - slow_mos_fast_rc
     - ramp_ratio 0.854
     - met
   * - ramp
     - fast_mos_slow_rc
     - ramp_ratio 1.184
     - met
   * - pulse
     - slow_cold
     - no operating point, no figure
     - failed to run
   * - pulse
     - fast_hot_low
     - pulse_gain_low 1.210 (at least 0.95), pulse_gain_high 1.253 (at
       most 1.05), pulse_linearity 28.2 % (at most 5), pulse_step_settle
       5.93 ns (at most 8)
     - pulse_gain_high, pulse_linearity missed

The extracted pump stays within 1.31 uA of mismatch at every crossing. The
pulse bench at fast and hot now misses its gain and linearity by what the
sign-off corners miss (1.22 to 1.28 of Icp, 23 to 27 %), against 1.86 and
91.9 % before the repairs. At slow and cold it still finds no operating
point, for the reason of section 3, while the ramp bench, whose PFD is held
and whose lock window sees no pulse, runs there and gives 1.265 of its
nominal, 0.035 inside the upper limit.

5 Lock window and PFD start
===========================

The lock window was redesigned to sample up and dn against the reference's
falling edge with static kit flops (failure note "lockwin: window shorter than
the up pulse in lock at fast"), and its bench now sweeps a late and an early fb
from 0.9 to 4.5 ns in 0.2 ns steps. The PFD's uy and dy have a DC path only
while the PFD is held. Hold drives rst high, rst clears uarm and darm, and the
precharge devices then pull uy and dy to vdd. The sequencer asserts pfd_hold
from reset until calibration ends, so the die starts in that state. The pulse
and lockwin benches and the pump's pulse run of the model and loop benches
now hold the PFD through a kit buffer from power-up until 1 ns before the
first reference edge, as the loop's settling run already did, and the PFD
itself is unchanged (failure note "lockwin: no operating point at slow and
cold").

5.1 Lock window
---------------

The bench was run with ``crossings/run.sh lockwin`` on schematics at 1f14dea,
and each run's folder is ``build/crossings/lockwin_CROSSING``. The table gives
the shortest error of each sign that flags, with the limits of the rows
lockwin_window_min (at least 2.45 ns) and lockwin_window_max (at most 4.0 ns).

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Crossing
     - Late fb (ns)
     - Early fb (ns)
     - Other rows
   * - slow_cold
     - 3.1
     - 2.9
     - lockwin_missed 0, pfd_hold 0, lockwin_false 0
   * - fast_hot_low
     - 3.3
     - 3.3
     - lockwin_missed 0, pfd_hold 0, lockwin_false 0
   * - slow_mos_fast_rc
     - 3.3
     - 3.3
     - lockwin_missed 0, pfd_hold 0, lockwin_false 0
   * - fast_mos_slow_rc
     - 3.5
     - 3.1
     - lockwin_missed 0, pfd_hold 0, lockwin_false 0

Every row is met at every crossing, and the windows lie within 2.9 to 3.5 ns,
as at the three corners of sign-off. They equal the figures from before the
PFD was held, when the bench found its operating point at slow and cold only
because the solver happened to. A development variant of the lock window with two
more inverters on dn and no wire loads, run with the unheld PFD at slow and
cold, found no operating point (build/dev_lw/r_slow_cold.log).

5.2 Pump pulse bench
--------------------

The pulse bench was run at 1f14dea with the extracted pump, at the two
low-supply crossings with ``crossings/run.sh pulse`` and at the other two
with ``signoff sim crossings/stiquad_crossings.toml pulse --corner CROSSING
--samples 0``. Each run's folder is ``build/crossings/pulse_CROSSING``. The
table gives its rows at the four crossings.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 17 17

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_mos_fast_rc
     - fast_mos_slow_rc
   * - pulse_gain_low
     - at least 0.95
     - 1.026
     - 1.085
     - 1.066
     - 1.020
   * - pulse_gain_high
     - at most 1.05
     - 1.158
     - 1.183
     - 1.180
     - 1.143
   * - pulse_linearity (%)
     - at most 5
     - 15.9
     - 17.6
     - 14.6
     - 13.0
   * - pulse_mismatch (uA)
     - at most 4
     - 1.20
     - 4.24
     - 0.92
     - 2.27
   * - pulse_step_settle (ns)
     - at most 8
     - 16.0
     - 16.0
     - 10.0
     - 16.0

With the PFD held, the operating point at slow and cold is found in the
first gmin stepping, and every pulse row gets a figure at every crossing.
pulse_gain_low is met everywhere, and gain, linearity and settling miss by
what the sign-off corners miss. At fast and hot the pulsed up and down
slopes differ by 4.24 uA, 0.24 uA over the limit, where the sign-off
corners give 1.38 to 2.18 uA. The difference is largest at out 0.30 V
(107.3 uA up, 103.1 uA down), and the miss stands in signoff/pending.

5.3 Sign-off corners
--------------------

The pulse and lockwin benches were rerun at 1f14dea with ``signoff sim
signoff/stiquad.toml BENCH --corner CORNER`` (folders ``build/pulse_CORNER``
and ``build/lockwin_CORNER``). The table compares them with the whole run of
686ebc8, which tied hold low from power-up.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - typical
     - slow
     - fast
   * - pulse_gain_low
     - 1.038 (1.038)
     - 1.090 (1.091)
     - 1.018 (1.018)
   * - pulse_gain_high
     - 1.161 (1.161)
     - 1.206 (1.209)
     - 1.125 (1.125)
   * - pulse_linearity (%)
     - 14.33 (14.32)
     - 17.34 (17.29)
     - 11.26 (11.23)
   * - pulse_mismatch (uA)
     - 1.377 (1.361)
     - 2.182 (2.313)
     - 2.017 (2.037)
   * - pulse_step_settle (ns)
     - 12.65 (12.66)
     - 16.0 (16.0)
     - 12.85 (12.85)
   * - lockwin_window_min (ns)
     - 3.1 (3.1)
     - 2.9 (2.9)
     - 3.3 (3.3)
   * - lockwin_window_max (ns)
     - 3.3 (3.3)
     - 3.1 (3.1)
     - 3.5 (3.5)
   * - lockwin_missed, pfd_hold, lockwin_false
     - 0, 0, 0 (0, 0, 0)
     - 0, 0, 0 (0, 0, 0)
     - 0, 0, 0 (0, 0, 0)

Figures of 686ebc8 are in parentheses. Every row met there is met here, and
the lock window's figures are the same. The pulse rows move by at most 0.05
points of linearity (17.29 to 17.34 % at slow) and 0.13 uA of mismatch, in
both directions. Only the first 3 ns of the run differ, so the moves come
from the state in which the pump's inner nodes enter the sweep, whose
settling after a step takes 12.7 to 16 ns against two warm-up cycles of
16 ns. The PFD's reset pulse is unchanged.

6 Closed loop at slow and cold
==============================

The loop bench was run once at the slow-and-cold crossing, outside sign-off,
with ``crossings/run.sh loop slow_cold`` on the tree that merged the pump's
replicas, the re-placed filter and the repaired lock window (run folder
build/crossings/loop_slow_cold, extracted pump, other blocks schematic). The
filter trim is taken from the filter's measured RC at the crossing (ctrim 0,
RC within 0.4 % of nominal). The settling run's figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - Row
   * - band, trim, ctrim, offset code
     - 27, 26, 0, 3
     -
   * - last four 64-cycle windows (ppm)
     - 15.49, 13.18, 1.56, -1.41
     - lock, met
   * - largest tone beyond 2 MHz (dBc)
     - -36.8 at 4.39 MHz
     - loop_tone, missed
   * - slips in the last 256 reference cycles
     - 0 (1 in all 375)
     - lock_slips, met
   * - reference spur (dBc)
     - -59.3 (3.09 mV at 125 MHz on vctrl, 87.8 MHz/V)
     - ref_spur, missed

The loop locks at the crossing, within 15.5 ppm in its worst window and with
no slip after the phase step, but its tone of -36.8 dBc misses loop_tone, as
at the slow corner (-38.15 dBc), and stands in signoff/pending. After the
settling run the bench stopped in the model's block runs, because the pulse
run of the PFD and pump found no operating point at this crossing, as the
pulse bench did then (section 5). The model step, the start state and the ten
transistor cycles were therefore not run here.

The whole loop bench was run again at slow_cold and, for the first time, at
fast_hot_low on the present pump with the PFD held from power-up (``signoff
sim crossings/stiquad_crossings.toml loop --corner CROSSING --samples 0``,
build/xl_CROSSING, commit 24207f1). Both runs reached their end, with the
model step, the start state and the ten transistor cycles. The table gives
their figures.

=================================  ==================  ==================
Figure (row)                       slow_cold           fast_hot_low
=================================  ==================  ==================
band, trim, ctrim, offset code     27, 25, 0, 3        10, 63, 7, 3
vctrl (V), local gain (MHz/V)      0.5048, 89.6        0.4352, 51.5
worst window (ppm, lock)           22.62, missed       15.70, met
largest tone beyond 2 MHz (dBc)    -35.2, missed       -45.9, met
reference spur (dBc)               -61.06, met         -60.46, met
pump node (V)                      0.411 to 0.619      0.273 to 0.645
model against transistors (%)      12.64, met          24.32, missed
divisions, corrections             0 of 10, 0 of 11    0 of 10, 0 of 11
power (mW)                         38.82               76.88
=================================  ==================  ==================

At slow_cold the loop misses lock and loop_tone, and the tone at 2.44 MHz
lies near the loop's crossover, as at the slow corner. At fast_hot_low the
band the bench picks for 3.30 GHz is flat at its lock point, so the bench's
trim rule runs at 63, where the pump node's saw reaches 0.273 V
(pump_node_low) and the model departs by 24.3 % from the transistors. These
misses stand in signoff/pending (crossing_loop_tone).

7 Oscillator with threshold-following well taps
================================================

The varactor well taps were put on a PMOS Vgs multiplier hung from vcc
(failure note "vco: well taps that follow the threshold too little"), with the
vco bench taking its bias from the bias block. The taps were taken back after
the whole run of 4ef35d1, where the loop and model benches found no operating
point for that oscillator at slow, so the figures below describe an attempt
and not the oscillator of the present tree. The vco bench was run with
``crossings/run.sh vco CROSSING`` on the oscillator of 9bdf2f6 (schematics,
``build/crossings/vco_CROSSING``). The table gives the figures of each
crossing that was run, with the limits of section 2.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Crossing
     - Figures
     - Verdict
   * - slow_cold
     - range_low 2.880 GHz, range_high 3.406 GHz, band_overlap 140.7 %,
       kvco_min 57.8 MHz/V, kvco_max 116.9 MHz/V, cport 0.363 pF
     - kvco_min, cport missed
   * - fast_hot_low
     - range_low 3.162 GHz, range_high 3.711 GHz, band_overlap 126.8 %,
       kvco_min 56.9 MHz/V, kvco_max 111.0 MHz/V, cport 0.359 pF
     - kvco_min, cport missed
   * - slow_mos_fast_rc
     - range_low 3.163 GHz, range_high 3.721 GHz, band_overlap 132.7 %,
       kvco_min 60.9 MHz/V, kvco_max 108.2 MHz/V, cport 0.359 pF
     - cport missed
   * - fast_mos_slow_rc
     - range_low 2.878 GHz, range_high 3.403 GHz, band_overlap 128.3 %,
       kvco_min 55.3 MHz/V, kvco_max 106.4 MHz/V, cport 0.373 pF
     - kvco_min, cport missed

At slow and cold the least gain rose from 21.3 to 57.8 MHz/V. Only band 0
stays under 60 MHz/V, at 0.75 V, and bands 1 to 31 hold 60 to 116.9 MHz/V
over 0.45 to 0.75 V. The gain of band 0 runs 64.2, 79.7, 81.5 and 57.8 MHz/V,
so the steep part of the curve now sits near 0.6 V, where it sat near 0.45 V
before.

At fast and hot with low supply the least gain rose from 39.5 to
56.9 MHz/V. Bands 0, 1, 3 and 4 stay under 60 MHz/V, each at 0.75 V, and
band 0 runs 66.9, 74.2, 76.0 and 59.8 MHz/V. At both crossings the gain
now falls at the top of the window in the lowest bands, as it does at the
slow corner, so what remains is the cube law across the bank rather than
the threshold.

Slow transistors with fast passives now meet kvco_min (60.9 against
43.6 MHz/V). Fast transistors with slow passives give 55.3 against 37.1 MHz/V,
with bands 0 to 4 and 8 under 60 MHz/V at 0.75 V, because the slow
capacitors put that bank 4 % low, as at the slow corner. Every crossing keeps
its range with at least 20 MHz to spare at both ends, and the greatest gain
stays at or under 116.9 MHz/V. Each vco run took 20 to 30 minutes of wall
time on a shared machine.

8 Model bench at the crossings
==============================

``make crossing-model`` runs the model bench, its plan and cold start
included, at slow_cold and fast_hot_low through ``crossings/run.sh model``.
Each run's folder is ``build/crossings/model_CROSSING``. The figures below
come from ``signoff sim crossings/stiquad_crossings.toml model --corner
CROSSING --samples 0`` on commit 7362c51 (build/xm_sc3 and build/xm_fhl2),
with the pump extracted.

Two starts had stopped both runs on the tree of cde122d. At slow_cold the
operating point of the pump's pulse run into the filter failed on the HBT
receivers' diodes ("Transient op failed, timestep too small", with the
temperature limiting function given NaN), while the same deck with out held
converged. Nodesets of 0.8 V on the five receiver lines now start it, and
the pulse, tone and cold-start runs follow. The oscillator's start-up run
then had not settled by 80 ns, because at -40 C the amplitude still rose by
some 3 % every 5 ns, so the start is run again at twice its length while the
amplitude creeps (86.4 ns to 90 % at slow_cold). At fast_hot_low trap
stopped 9.1 ns into the oscillator probe on the core pair's HBT. The probe
and band runs are repeated with trap's damping factor at 0.45 when that
happens, which moved the frequency by 0.25 MHz in the 2 ns before the stop.
Only the probe needed it. The repeated start and the damped rerun act only
where the first run fails, which it does at no sign-off corner. The nodesets
act at every corner: in the whole run of 252daf3 they moved the phase
margin by up to 0.04 deg and the jitter at fast from 1.611 to 1.591 ps
against the whole run of faea60d.

The table gives the rows of the model bench at the two crossings.

======================  ================  ==========  ============
Row                     Limit             slow_cold   fast_hot_low
======================  ================  ==========  ============
cold_start (channels)   at most 0         0           0
phase_margin (deg)      at least 50       42.81       47.37
loop_fc_low (MHz)       at least 1.8      1.441       1.417
loop_fc_high (MHz)      at most 2.2       1.777       1.645
pump_lock_gain          at least 0.85     0.866       0.725
trim_gain_error (%)     at most 5         12.92       9.69
fractional_spur (dBc)   at most -40       -48.0       -50.27
jitter (ps)             at most 1.5       1.867       1.600
======================  ================  ==========  ============

Every channel of the grid locks from the logic's cold start at both
crossings. The margin, the crossover, the trim's accuracy and the jitter
are missed as at the sign-off corners, and further at slow_cold, where the
pump's line is 1.59 ps. These misses stand in ``signoff/pending``
(crossing_model). The fit at slow_cold is kept as ``model/fit/slow_cold.svh``,
from which the model's cold shift is taken (``make cold-shift``).

9 Calibration over the channel range
====================================

``make cal-crossings`` runs the calibration bench (scripts/cal_bench.py) at
every crossing of the three process corners (each with its own passives and
HBT), vdd 1.14 and 1.26 V, vcc 2.375 and 2.625 V and -40 and 125 C, 24 runs
four at a time. Each run measures the frequency of every band that the search
visits at vfrc_mid, and of the bands that can hold a channel of the range at
all three force taps, on transistors with the oscillator loaded as in the top
level (bias block, qdiv, both clock buffers with 150 fF on each output, the
first divider cell and its converter). The logic's calibration then runs in
Verilator over APB in the bring-up code's order for each of the 35 grid
channels and for every channel word from 3.20 to 3.36 GHz in 0.1 MHz steps
(1601 words), until the trim is written or cal_fail is raised. The RC ramp
and the closed loop are not run here.

The table gives the run of commit c857039 (build/cal_crossings,
109 minutes of wall time beside other runs on the same 8 cores). The refused
span is the number of refused words in the sweep times 0.1 MHz. A second
sweep runs the same 1601 words on the run's band table with each band's two
chords scaled to 0.80 about vfrc_mid, bands flatter than the run gives (its
refused span and least loop gain in the columns "at 0.80"). The trims and
lock points are those of the accepted grid channels, each lock point from
the parabola through its band's three taps. The loop gain is Icp times the
parabola's slope at the lock point over 100 uA times 80 MHz/V, over every
accepted word of the grid and the sweep.

.. list-table::
   :header-rows: 1
   :widths: 9 6 6 6 7 8 8 10 13 13 8

   * - Corner
     - Temp (C)
     - vdd (V)
     - vcc (V)
     - Grid refused
     - Span refused (MHz)
     - Span refused at 0.80 (MHz)
     - Trims
     - Lock points (V)
     - Loop gain
     - Least loop gain at 0.80

   * - typical
     - -40
     - 1.14
     - 2.375
     - 0
     - 0
     - 0
     - 22 to 41
     - 0.470 to 0.673
     - 0.981 to 1.033
     - 0.954
   * - typical
     - -40
     - 1.14
     - 2.625
     - 0
     - 0
     - 0
     - 24 to 44
     - 0.473 to 0.679
     - 0.965 to 1.030
     - 0.952
   * - typical
     - -40
     - 1.26
     - 2.375
     - 0
     - 0
     - 0
     - 23 to 32
     - 0.537 to 0.732
     - 0.981 to 1.030
     - 0.952
   * - typical
     - -40
     - 1.26
     - 2.625
     - 0
     - 0
     - 0
     - 24 to 35
     - 0.538 to 0.737
     - 0.976 to 1.030
     - 0.970
   * - typical
     - 125
     - 1.14
     - 2.375
     - 0
     - 0
     - 0
     - 34 to 52
     - 0.455 to 0.681
     - 0.963 to 1.040
     - 0.915
   * - typical
     - 125
     - 1.14
     - 2.625
     - 0
     - 0
     - 0
     - 37 to 57
     - 0.440 to 0.684
     - 0.987 to 1.053
     - 0.907
   * - typical
     - 125
     - 1.26
     - 2.375
     - 0
     - 0
     - 0
     - 30 to 59
     - 0.516 to 0.742
     - 0.970 to 1.043
     - 0.852
   * - typical
     - 125
     - 1.26
     - 2.625
     - 0
     - 0
     - 0
     - 32 to 57
     - 0.501 to 0.738
     - 0.979 to 1.040
     - 0.846
   * - slow
     - -40
     - 1.14
     - 2.375
     - 0
     - 0
     - 0
     - 20 to 63
     - 0.458 to 0.691
     - 0.921 to 1.077
     - 0.748
   * - slow
     - -40
     - 1.14
     - 2.625
     - 0
     - 0
     - 0
     - 22 to 63
     - 0.451 to 0.686
     - 0.911 to 1.077
     - 0.746
   * - slow
     - -40
     - 1.26
     - 2.375
     - 0
     - 0
     - 0
     - 18 to 40
     - 0.527 to 0.723
     - 0.983 to 1.028
     - 0.932
   * - slow
     - -40
     - 1.26
     - 2.625
     - 0
     - 0
     - 0
     - 21 to 43
     - 0.529 to 0.731
     - 0.979 to 1.027
     - 0.945
   * - slow
     - 125
     - 1.14
     - 2.375
     - 0
     - 0
     - 0
     - 33 to 43
     - 0.460 to 0.687
     - 0.976 to 1.032
     - 0.957
   * - slow
     - 125
     - 1.14
     - 2.625
     - 0
     - 0
     - 0
     - 36 to 43
     - 0.451 to 0.692
     - 0.965 to 1.027
     - 0.957
   * - slow
     - 125
     - 1.26
     - 2.375
     - 0
     - 0
     - 0
     - 31 to 43
     - 0.510 to 0.743
     - 0.972 to 1.041
     - 0.942
   * - slow
     - 125
     - 1.26
     - 2.625
     - 0
     - 0
     - 0
     - 30 to 45
     - 0.503 to 0.746
     - 0.972 to 1.037
     - 0.933
   * - fast
     - -40
     - 1.14
     - 2.375
     - 0
     - 0
     - 0
     - 26 to 34
     - 0.484 to 0.656
     - 0.981 to 1.022
     - 0.980
   * - fast
     - -40
     - 1.14
     - 2.625
     - 0
     - 0
     - 0
     - 29 to 37
     - 0.486 to 0.662
     - 0.970 to 1.037
     - 0.973
   * - fast
     - -40
     - 1.26
     - 2.375
     - 0
     - 0
     - 0
     - 24 to 35
     - 0.550 to 0.720
     - 0.975 to 1.028
     - 0.976
   * - fast
     - -40
     - 1.26
     - 2.625
     - 0
     - 0
     - 0
     - 25 to 37
     - 0.552 to 0.724
     - 0.978 to 1.027
     - 0.963
   * - fast
     - 125
     - 1.14
     - 2.375
     - 0
     - 0
     - 0
     - 37 to 63
     - 0.469 to 0.657
     - 0.951 to 1.040
     - 0.764
   * - fast
     - 125
     - 1.14
     - 2.625
     - 0
     - 0
     - 0
     - 38 to 63
     - 0.474 to 0.664
     - 0.953 to 1.040
     - 0.740
   * - fast
     - 125
     - 1.26
     - 2.375
     - 0
     - 0
     - 0
     - 28 to 63
     - 0.517 to 0.758
     - 0.950 to 1.047
     - 0.740
   * - fast
     - 125
     - 1.26
     - 2.625
     - 0
     - 0
     - 0
     - 32 to 63
     - 0.507 to 0.766
     - 0.961 to 1.035
     - 0.722

Every channel word calibrates at every crossing, on the run's band tables
and on the tables at 0.80 of the chords. On the run's tables the lock points
of the accepted words lie within the force taps, apart from two words at
fast, 125 C, vdd 1.26 V and vcc 2.625 V, 0.008 tap steps past vfrc_hi. On
the tables at 0.80 of the chords up to 246 words at a crossing lock past the
taps (none with fast devices at -40 C), at most 1.27 tap steps from
vfrc_mid on the parabola. The largest trim, 63, is set at fast and 125 C and
at slow, -40 C and vdd 1.14 V, where the least loop gain is 0.950 and
0.911. The least loop gain at 0.80 of the chords is 0.722, at fast, 125 C,
vdd 1.26 V and vcc 2.625 V.
