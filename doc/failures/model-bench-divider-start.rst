Model bench: no divider edge to time at the slow corner
=======================================================

**Failing case.** With the divider run cut to 18 ns, the slow corner gave no output edge after 12 ns and the bench stopped. The output rose at 6.22 and 10.39 ns while the chain started up, and the next edge was due near 18.3 ns.

**Cause.** The TSPC cells start from zero (the divider has no operating point), and at the slow corner the first two output edges come irregularly, so the first regular edge falls later than at typical (15.42 ns).

**Fix.** The divider run is 21 ns long, and only edges after 12 ns are timed.
