Calibration: a band flatter than the fallback allowed, hot at high supply
=========================================================================

**Failing case.** With fast transistors, passives and HBT at 125 C, vdd
1.26 V and vcc 2.625 V, transistor runs of the oscillator loaded as in the
top level gave band 3 at 3200.42, 3207.04 and 3216.68 MHz and band 4 at
3215.62, 3222.32 and 3232.12 MHz at vfrc_lo, vfrc_mid and vfrc_hi. On those
two bands the logic of 6aee7c9 refused every channel word tried from
3216.59 to 3218.40 MHz (cause 4 on band 3). The cal bench's own table at
that crossing (build/cal_hot, 6aee7c9) has band 4's lower chord at
7.77 MHz against 6.70 MHz there, and refused nothing. The same logic in the
cal bench's testbench, swept in 0.1 MHz steps:

- on the bench's table with bands 3 and 4 replaced by the figures above,
  refused 0.8 MHz;
- with every chord scaled about vfrc_mid, refused 1.5 MHz at 0.85 and
  10.5 MHz at 0.80;
- on the slow, -40 C table (build/cal_cold) at 0.80 of the chords, refused
  4.3 MHz.

**Cause.** Band 3 holds the channel only up to its vfrc_hi frequency. On
band 4 the parabola through the three counts gives 36 to 42 MHz/V at these
channels, a quotient of 136 falling to 116. A quotient of 100 to 127 was
kept as a flat fallback, but one past 127 overflowed the seven-bit quotient
and was refused. So neither band was taken between band 3's vfrc_hi
frequency and the channel where band 4's quotient fell under 128. The
cal bench's sweep ran on tables whose lower chords were some 15 % steeper
than this reading, and a hole opens where the quotient passes 127.

**Fix.** Two changes to the sequencer, at the cause:

- A lock point up to a quarter of the outer chord past vfrc_lo or vfrc_hi
  (1/32 of vdd, half way to the watch tap) is taken with its trim when the
  other band cannot hold the channel within its taps. It comes before a
  flat band. Band 3 then holds 3218.4 MHz at 1.18 chords past its mid
  point, with a parabola gain of about 74 MHz/V. Such lock points arise
  where the bands are flattest, at the temperature ends, and the drift that
  can follow moves them back towards vfrc_mid.
- The quotient has eight bits, and a flat band is one of 100 to 158. It is
  taken at trim 63 with a loop gain of 0.60 to 1. The loop's margin rises as
  its gain falls: 53.5 deg at nominal gain and 63.2 deg at 0.60 on the
  filter's design values.

Past the taps, a parabola that bends to no gain refuses that lock point,
not the calibration. The lock point past the taps was not taken at first
(failure note "Calibration: holes between the grid's channels hot with fast
devices"), because the widest hole on the 0.88 tables needed some 70 mV.
With the flat range widened, the quarter chord closes what is left.

The logic of c857039 on the same tables refuses nothing:

- on the table with the figures above, least loop gain 0.865;
- at 0.90, 0.85, 0.80 and 0.75 of the chords, least loop gain 0.900,
  0.812, 0.722 and 0.628;
- cold at 0.80, least loop gain 0.748;
- at the bench's own table, least loop gain 0.958, as before.

**Test.** The cal bench sweeps the range a second time on its table with
every chord at 0.80 about vfrc_mid and prints refused_span_flat_mhz. Rows
cal_span_hot_flat, cal_span_hot_low_flat and cal_span_cold_flat hold it at
0 MHz. Two unit tests calibrate through the logic:

- test_channels_past_a_flat_band_calibrate, with bands 3 and 4 at the
  figures above, refuses 3217.0 and 3217.5 MHz on the logic of 6aee7c9;
- test_lock_point_past_the_taps_within_a_quarter_chord.

The logic bench's reach_band case takes band 16 within the quarter chord.
Its flat_band case takes a band of quotient about 137 at trim 63. Both fail
on the logic of 6aee7c9.
