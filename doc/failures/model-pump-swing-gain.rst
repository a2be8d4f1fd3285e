Model: pump gain halved under the modulator's excursions
=========================================================

**Failing case.** With its pulse run driving the filter, the model bench gave
1.721 ps of jitter at typical against at most 1.5 (jitter row). The folding
line rose from 0.186 to 1.071 ps, because the model's own phase record rose
from 0.956 to 1.445 ps while the modulator's estimate stayed near 0.95 ps
(build/m_model_typical against build/m_base_typical). The phase margin of
53.6 deg did not move, and the fractional spur rose from -56.2 to -50.1 dBc.
At slow and fast the slope was 34.9 uA per ns at trim 24 and 72.8 uA at
trim 46, and the jitter estimate 1.363 and 1.444 ps, which meet the row with
folding lines of 0 and 0.470 ps (build/m_model_slow, build/m_model_fast).

**Cause.** Into the filter, with its leads taken in turn either side of the
zero lead, the pump's charge per cycle rises by 53.2 uA per ns of lead at the
trim in use, against 100.2 uA with out held. Each pulse moves out by some
0.2 V, and the mirror drains that the switches hang on out take part of the
charge (design review C12). Little of it comes back later: a cycle at the
centre carries 8.2 fC after an excursion of +0.2 ns and 14.4 fC after one of
+0.8 ns, against 6.4 fC after another cycle at the centre, while the
excursions themselves fell 10 to 40 fC short of 100 uA times their lead. The
model's pump is a table of charge against lead with no memory, so its loop
gain for every change of lead falls to about half, and its loop crosses
over lower. The phase margin row is computed from the pump's DC current and
does not see this.

**Transistor run.** The loop bench's settling run of the whole run of e0a2530
was run again at each corner with a 0 V source between the pump's output and
the filter. Over its last 256 reference cycles the net charge of each cycle
was fitted against the cycle's lead and the previous cycle's lead, both
taken about their mean. The model bench's two pulse runs were made at the
same trim and lock voltage, the swung one about the zero lead found in lock
(``make pump-in-lock``, build/pumpfit/CORNER, commit 7147b59). The three
settling runs there were started from the deck that the script writes, and
the make target repeated the typical one to the last digit
(build/pump_in_lock/typical). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Trim, lock voltage
     - 28, 0.586 V
     - 29, 0.513 V
     - 36, 0.528 V
   * - Lead in lock, mean and rms (ns)
     - 1.188, 0.230
     - 1.122, 0.228
     - 1.209, 0.229
   * - Slope in lock (uA), on the previous lead (uA)
     - 46.9, +5.8
     - 40.8, +6.3
     - 68.4, +8.0
   * - Zero lead in lock (ns)
     - 1.168
     - 1.099
     - 1.184
   * - Swung run: zero lead (ns), slope (uA)
     - 1.168, 46.2
     - 1.080, 39.5
     - 1.184, 66.8
   * - Held run: zero lead (ns), slope (uA)
     - 1.019, 89.4
     - 0.989, 77.9
     - 1.038, 121.3

The swung run describes the pump in lock. Its slope lies within 1.6 uA of
the fitted one and its zero lead within 20 ps, while the held run gives
about twice the slope and a zero lead 0.11 to 0.15 ns shorter. The standard error of
each fitted slope is under 0.3 uA, and the fit leaves 0.5 to 0.7 fC a
cycle. The charge kept in the filter's capacitors, with the element values
of the loop bench's block runs, gave 42.0 uA at typical, so the sensed
current is not at fault.

The loop bench's step agreement did not show the halved gain because its
largest differences come in the first cycles after the step. There the leads
start at 0.44 ns and stay mostly below the zero lead, and the same fit over
cycles 0 to 20 of the typical run gives 58.2 uA with +14.1 uA on the
previous lead.

**Fix.** The model bench's pulse run drives the filter again, swung about its
zero lead (section 5 of the model's README). With it the model bench gave
the figures below (build/pf_model_CORNER, commit ffbf254).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Pulse run: trim, level
     - 32, 0.594 V
     - 32, 0.572 V
     - 30, 0.648 V
   * - Pulse run: zero lead (ns), slope (uA)
     - 1.154, 48.3
     - 1.097, 39.5
     - 1.219, 57.0
   * - pm_deg (deg)
     - 53.76
     - 53.06
     - 52.99
   * - spur_dbc (dBc)
     - -55.71
     - -51.88
     - -51.58
   * - jitter_ps (ps), folding line (ps)
     - 1.393, 0
     - 1.370, 0
     - 1.466, 0
   * - Model phase record alone (ps)
     - 0.584
     - 0.625
     - 0.629

The folding line is 0 because the model's own phase record now holds less
than the linear modulator line (0.958, 0.815 and 1.123 ps). That line, the
pump's, the other linear lines, the crossover and the phase margin are
still figured with the pump's DC current, while in lock the pump gives 0.59,
0.61 and 0.63 of the held slope at typical, slow and fast (0.52, 0.52 and
0.56 without the previous lead's share). Rescaled to those gains, the
crossover of the channel with the largest sum falls from 1.92, 1.81 and
2.07 MHz to 1.21, 1.17 and 1.40 MHz, the modulator line to 0.545, 0.478 and
0.684 ps, near the model's own record, and the pump's line rises to 1.324,
1.420 and 1.185 ps. The sum is then 1.470, 1.582 and 1.383 ps, and 1.555,
1.698 and 1.424 ps at the lower gains (scripts/jitter_gain.py on
build/pf_model_CORNER). The jitter row is therefore at risk at slow. This
stands in signoff/pending under model_fit_gaps.

**Loop gain in lock.** The model bench's phase margin, crossover and
linear jitter lines now take the pump's gain from the charge table that the
model runs, read at each channel's trim and lock voltage (section 5 of the
model's README). That gain is 0.49 to 0.52 of the DC current at every
corner, so the loop that the calibration trims for 2.0 MHz crosses over at
about 1 MHz. The figures are listed below (``signoff sim
signoff/stiquad.toml model --corner CORNER``, build/lg_model_CORNER, commit
b98e934).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Pump gain in lock over the grid (uA)
     - 41.6 to 63.8
     - 36.1 to 48.9
     - 55.9 to 71.6
   * - fc over the grid (MHz)
     - 1.04 to 1.08
     - 0.96 to 1.02
     - 1.12 to 1.18
   * - pm_deg (deg)
     - 65.84
     - 65.54
     - 65.14
   * - jitter_ps (ps)
     - 1.580
     - 1.758
     - 1.481
   * - Lines: modulator, folding, pump (ps)
     - 0.467, 0.351, 1.442
     - 0.382, 0.495, 1.608
     - 0.556, 0.293, 1.325

The gain sits below the rescaled estimate above (0.59 to 0.63), because the
model's table is the swung run's slope alone and holds no share of the
previous lead. The jitter row is missed at typical and slow, with the pump's
line over the whole row at slow, and stands in signoff/pending under
stiquad:spec:jitter.

The phase margin rises with the lower gain, so the planted fault of R1 at
0.5 um was run again on a copy of the tree at commit e671d1e with the patch
applied. It still fails the phase margin row, with 46.83, 44.18 and
48.30 deg at typical, slow and fast against at least 50 (29.57, 27.54 and
30.30 deg at the DC current). The gain in lock there is 0.465 to 0.469,
0.469 to 0.484 and 0.448 to 0.450 of the DC current, and the loop crosses over
at 1.60 to 1.65, 1.50 to 1.57 and 1.66 to 1.73 MHz (build/lg_fault_CORNER in that
copy). The fault now misses the row by 1.7 to 5.8 deg, against some 20 deg
at the DC current.

The charge that out's steps cost the pump is the same switching gap that
keeps pulse_gain_high and pulse_linearity open (failure note "Pump: steering
switch off before the output switch is on"), so a pump that keeps its charge
when out moves is the fix in the design.
