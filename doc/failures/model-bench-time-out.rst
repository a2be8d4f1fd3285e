Model bench: past its time-out beside the rest of the sign-off
==============================================================

**Failing case.** In the whole run of 9be394a the spec check failed and the
faults check reported that cold_start failed without the filter's R1 fault
too, so the R1 fault could catch nothing. Run alone on the same tree
(``signoff sim signoff/stiquad.toml model``), the model bench locked every
grid channel at typical, slow and fast, each cold start with one lock event
and no loss, and the same cold starts run again from the bench's images gave
the same.

**Cause.** The bench's corners ran near its time-out of 30 minutes beside the
rest of the sign-off, where the machine carries a load of 13 to 15 on its 8
cores; in the whole run of 5752b0f, with the time-out raised, they took 30.1,
30.6 and 33.4 minutes. A bench stopped at its time-out gives no figure, and
cold_start was the model row met without the fault. The tone run, the
longest of the bench (9 minutes alone), waited for the comparators' load,
which stood last in the queue of the worker beside the oscillator.

**Fix.** The comparators' load runs right after the centring run, so the
tone run starts as the oscillator's bands end, some 2.5 minutes earlier. The
model and vco benches' time-outs are 60 minutes (the vco bench's fast corner
took 32.5 minutes against its former 40). The whole run of 5752b0f ended in
SIGNOFF OPEN with all four faults caught. The run's length stands in
``signoff/pending`` (ci_time).
