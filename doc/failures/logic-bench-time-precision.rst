Logic tests: divider periods rounded to 1 ps
============================================

**Failing case.** In the first run of the sequencer unit test the gain windows read 16604 and 16668 edges where 16605.3 and 16666.3 were expected, so the trim came out 28 in place of 32.

**Cause.** The testbench ran at 1 ps precision, and its half period of 3.93218 ns was cut to 3.932 ns. The divider then ran 60 ppm fast, about one edge in a 16384-cycle window.

**Fix.** Testbenches that time the divider run at 1 fs precision, as the loop model does.
