vco: well taps that follow the threshold too little
===================================================

**Failing case.** The first threshold-following ladder put the five well taps
on a diode-connected PMOS (w=8u, l=0.5u, 40 uA from vcc), the lowest tap
0.25 V above the diode. In a development deck of bands 0 and 31 (bias block,
qdiv and div23_cml loads, each control level held 4 ns, build/dev/band.sp),
band 0 at the slow-and-cold crossing gave 62.9, 75.6, 59.6 and 40.1 MHz/V from
0.45 to 0.75 V (build/dev/b_t1_slow_cold). The steep part of the curve still
sat near 0.55 V there, against 0.63 V at typical.

**Cause.** At 40 uA in 8 um the diode runs in moderate inversion, where its
Vsg moves less with temperature than the varactor's threshold. Between
typical and slow and cold the diode rose by 32 mV, while the varactor curves
moved by about 0.1 V. The low tank swing at slow and cold (0.40 V) adds to the
shift.

**Fix.** The ladder stands on a Vgs multiplier, a 16 um PMOS at about 21 uA
with 100 um and 78 um of rppd from source to gate and gate to vss, which
holds the lowest tap at 1.78 times its Vsg. Against typical the lowest tap
now moves by +74 mV at slow and cold, -144 mV at fast and hot with low
supply, -35 mV at slow and -13 mV at fast (operating point of the ladder
alone, build/dev/op_CORNER). In the vco bench at slow and cold band 0 then
gives 64.2, 79.7, 81.5 and 57.8 MHz/V (build/crossings/vco_slow_cold, commit
9bdf2f6).

**Attempt.** Taps 90 mV apart in place of 72 mV, with the same varactor area,
lowered the gain over the whole window and did not flatten it (band 0 at
typical 57.1, 69.6, 65.7 and 51.6 MHz/V, build/dev/b_t7_typical), so the
72 mV steps were kept. The well swing spreads each cell's step over some
0.3 V of vctrl, so the window keeps its hump whatever the spacing.

**Taken back and restored.** The whole run of 4ef35d1 (clean clone,
build/signoff/stiquad there) put the oscillator into the loop and model
benches for the first time. At slow the loop bench's oscillator deck found no
operating point in band 17 (vco_b17, "timestep too small"), and the model
bench's kick run found none either, so the taps were taken back in 30d8c48.
That run also carried the buffer's 2/1.3 um collector loads. The fault lay in
the decks' start and not in the taps (failure note "Oscillator decks: no
operating point at slow with the tank kicked by .ic"). With the .ic start the
oscillator with fixed taps also failed at slow, in bands 3, 11 and 14, and
the bands that fail move with any change of the circuit, such as the buffer's
loads. The taps are back, and the
loop's oscillator deck and the kick run start from the balanced point with a
current kick. The kick run's pushing of -5644 MHz/mA at fast in that run came
from the crossing count (failure note "Kick run: pushing read from a split
count") and says nothing of the taps.

**Taken back again.** In the closed loop the taps cost more than their gain.
The model bench at typical, with the taps and the new start, read the
oscillator at -113.3 dBc/Hz at 1 MHz from the kick run, against -118.8 with
the fixed taps, with the varactor bias at -116.4 against -127.5 dBc/Hz and a
flicker corner of 6.1 MHz (build/model/typical at 5c41c38, against
build/lg_model_typical). The multiplier's and the ladder's noise sits on the
varactor wells unfiltered and modulates the tank through the varactors'
gain. The jitter estimate at typical rose to 1.692 ps. The taps' curve also
put 3.30 GHz in band 28 at slow at 0.454 V in place of 0.514 V, and the loop
bench there missed loop_tone (-36.51 dBc) and model_agreement (20.16 %)
(build/v_loop_slow at 5c41c38). The fixed taps are back in 80a5752. The
threshold-following ladder can only return with a filter on each tap that
holds its noise below the varactors' own from 10 kHz up, which the benches'
operating-point starts already allow.
