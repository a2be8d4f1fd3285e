Model: pulse run with the pump output held
==========================================

**Failing case.** With the filter placed for the pump's output capacitance
and the idle-current replicas in the pump, the loop bench's model step
disagreed with the settling run by 23.9, 27.8 and 21.9 % of the step's peak
at typical, slow and fast, against at most 20 (model_agreement, loop bench,
build/pre/loop_CORNER, extracted pump). The transistor loop dipped some 15 %
deeper and recovered about five reference cycles later than the model.

**Cause.** The pulse run that gives the model its offset share held the
pump's output at a fixed voltage with a source. In the loop the output is
the filter's input, and with C2 at 0.43 pF every up pulse of about 1 ns moves
it by some 0.2 V. The mirror drains that the switches hang on out follow that
step while they conduct and hand their charge to the steering node when they
open, so the filter receives less charge per unit of phase error than a held
output shows. Replaying the typical model step with the model's pump gain
scaled to 0.85, its offset charge kept, gave 7.2 %; scaling the filter's
capacitors or the whole pump instead gave 20 to 24 % (replays of the typical
settling run).

**Fix.** The loop bench's pulse run loads out with the filter at the trim in
use and the oscillator's port capacitance, its capacitors charged to the lock
voltage, and measures the charge into the filter at leads of 0.4 to 1.3 ns
around the zero lead. The model step takes that run's switching charge as well
as its offset share. Replays of the three settling runs gave 6.19, 14.79 and
8.29 % at typical, slow and fast (zero lead 1.234 ns at typical against 1.019
ns with the output held).

The model bench's pulse run held out until its leads could be kept from
pulling the pump node away. Its leads span 0.1 to 1.7 ns, and into the filter
a lead far from the zero lead pulls the pump node off its level by the net
current times R1 (some 0.5 V at 0.1 ns). Run that way once at typical, the
model bench gave a switching charge of +334 ps of mirror current at 0.1 ns and
-80 ps at 1.7 ns, a folding line of 2.26 ps and 2.64 ps of jitter
(build/pre2/model_typical).

A pulse run into the filter with the pump node's mean held at the lock voltage
was then tried. Each group of four cycles ran the centre, the centre plus k
times 0.2 ns, the centre and the centre minus k times 0.2 ns, for k of 1 to 4,
so the mean current stayed near zero and every measured cycle followed one at
the centre. At typical the pump node's four-cycle means stayed within 9.9 mV
of the lock voltage, and the zero lead was 1.156 ns with a slope of 53.2 uA,
against 1.018 ns and 100.2 uA with out held (build/m_model_typical,
build/m_base_typical). It was taken back for a while, because the loop
bench's step agreement seemed to deny the halved slope, and restored once
the locked settling run, run again with the pump's current saved, gave the
same slope (failure note "Model: pump gain halved under the modulator's
excursions"). The model bench's pulse run drives the filter.
