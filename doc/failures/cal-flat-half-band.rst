Calibration: channels refused where half of the band is too flat for the trim
=============================================================================

**Failing case.** With fast transistors and fast passives and HBT, 125 C,
vdd 1.26 V and vcc 2.625 V, the logic ended in cal_fail on 9 of the 35 grid
channels, each with cause 5 (gain outside the trim's range), and on 3 to 9
at the other fast and hot crossings. With slow devices, -40 C and vdd 1.14 V
it refused 5 or 6 channels the same way (crossings record, section 9, the
logic of 18d6685 on the band frequencies of build/cal_crossings). The loop is
left open in FAIL, so those channels get no clock. The cold start of the
model bench did not show it, because it runs at the three sign-off corners
only, and there the fast corner is cold and the slow corner hot.

**Cause.** The varactor wells sit on fixed taps of a ladder from vdd, so each
band's gain curve moves along vctrl with the PMOS threshold and with vdd.
Hot with fast devices and high supply, every band is flat below about 0.6 V
(31 to 50 MHz/V) and steep above it. Cold with slow devices and low supply it
is the reverse. The band search ends on the band nearest the channel at
vfrc_mid, so half of the channels lock on the flat side, where the gain asks
for more than 93/64 of the nominal pump current. The largest trim gives
148 uA.

**Fix.** A channel that its band cannot take, by gain (cause 5) or because it
lies beyond the lo or hi tap (cause 4), goes once to the other band that
brackets it: the band below when the channel lies under the band's vfrc_mid
frequency, the band above otherwise. There the lock point lies on the other
side of vfrc_mid, on the steep side of the curve. The three tap counts and
the trim arithmetic are repeated, and the failure is raised only if the
second band fails as well. At the two temperature ends where the second
band is taken, the drift that can follow (cooling from 125 C, warming from
-40 C) moves the lock point back towards vfrc_mid.

That left 3.22 GHz at fast, 125 C and vdd 1.14 V, whose first band asked for
a quotient of 96, one code past the largest trim, while the second band held
it just above vfrc_hi. The accepted quotients now run to 5 % past the trim's
reach at either end (31 and 96 to 99), which take the end codes and leave the
loop gain within the 5 % that the filter is placed for. A wider trim would
have needed a pump for 2.5 times its current, and the oscillator's own gain
spread is the open kvco_min row.

**Test.** Bench ``cal`` (scripts/cal_bench.py) measures the band
frequencies at the three force taps on transistors, the oscillator loaded
as in the top level, and runs the logic's calibration on them for every
grid channel. Rows cal_refused_hot (fast at 125 C) and cal_refused_cold
(slow at -40 C) hold the refused channels at 0 in CI, and ``make
cal-crossings`` runs the bench at all 24 crossings of process corner, both
supplies at each end and both temperature ends. The logic bench's
other_band case and the bench's unit tests cover the second band on
made-up curves.
