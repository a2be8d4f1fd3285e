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

**Fix.** The pulse run loads out with the filter at the trim in use and the
oscillator's port capacitance, its capacitors charged to the lock voltage, and
measures the charge into the filter. The loop bench's model step takes the
pulse run's switching charge as well as its offset share, as the model bench
does. A replay of the typical settling run gave 6.19 % (zero lead 1.234 ns
against 1.019 ns with the output held).
