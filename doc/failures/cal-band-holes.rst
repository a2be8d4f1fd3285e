Calibration: holes between the grid's channels hot with fast devices
======================================================================

**Failing case.** With fast transistors, passives and HBT at 125 C, the
logic of 660448d calibrated all 35 grid channels, but a sweep of the channel
word through 3.20 to 3.36 GHz in 0.1 MHz steps through the same logic
refused 0.2 MHz at vdd 1.26 V and vcc 2.625 V (3217.40 and 3217.50 MHz,
cause 4 on band 3), on the band frequencies that the cal bench measured on
transistors (build/c31, commit 660448d). Band tables whose lo-to-mid and
mid-to-hi chords were scaled to 0.88 of the bench's about vfrc_mid, as for
bands slightly flatter than the bench reads, lost 28.7 MHz at 1.26 V and
19.7 MHz at 1.14 V, in 10 and 8 holes 0.8 to 4.9 MHz wide that each start
at a band's vfrc_hi frequency. A channel in a hole is left open in FAIL, and the grid
misses the holes because they are narrower than its 5 MHz step.

**Cause.** Hot with fast devices each band is flat below about 0.6 V, about
50 MHz/V from vfrc_lo to vfrc_mid and 70 MHz/V above it at 1.26 V. The
nearest band refuses a channel in the lower part of its range because the
gain there asks for a quotient above 99. The band below takes the channel
only up to its vfrc_hi frequency, and adjacent bands overlap there by only
a few megahertz. Between that frequency and the channel where the upper
band's quotient falls to 99, neither band was accepted.

**Fix.** The sequencer keeps a band whose quotient is 100 to 127 as a
fallback. When the other band's lock point lies outside its taps, or its
gain is refused as well, the flat band is taken at the end code 63. Its lock
point lies within the force taps, and its loop gain is 95/127 (0.75) to 1 of
nominal. A lock point past vfrc_hi on the band below was not taken, because
the widest hole, 4.9 MHz, needs about 70 mV past it and the watch trips 1/16 of vdd
above it. A wider trim would need a pump for about 1.3 times its largest
current, and so a new pump layout.

On the bench's band tables the sweep now refuses nothing at either supply
end, with a least loop gain of 0.958 at 1.26 V and 0.951 at 1.14 V (cal
bench, commit 24a65a3, build/c31b). On the tables at 0.88 of the chords it
refuses nothing, with a least gain of 0.762 and 0.816, and at 0.80 of the
chords it still refuses 10.5 and 1.3 MHz, where the quotient passes 127
(the logic of 24a65a3 on the tables of build/c31). At all 24 crossings the
grid and the sweep calibrate every word ("stiquad crossing runs", section 9).

A channel taken on a flat band lies below vfrc_mid hot, so cooling after
calibration moves it further down until the watch steps it to the band
below, where the gain is measured again and the trim set from it (design
review R29). No bench runs that sequence from a flat band.

**Test.** The cal bench runs the grid and the 0.1 MHz sweep through the
logic and prints refused_channels, refused_span_mhz and the spread of the
loop gain. Rows cal_span_hot and cal_span_hot_low hold the sweep at 0 MHz
with fast devices at 125 C at both supply ends, cal_span_cold with slow
devices at -40 C, and cal_refused_hot_low holds the grid at the low supply
end. The logic bench's flat_band case and the cal bench's unit test
test_flat_band_is_taken_at_the_end_code_when_the_band_below_falls_short
calibrate a hole channel on made-up curves, and both fail on the logic of
660448d (cause 4 on the band below). ``make cal-crossings`` runs the grid
and the sweep at all 24 crossings.
