cp bench: a missing or shifted sweep still gave a mismatch
===========================================================

**Failing case.** In the known-answer deck of the cp measure, a sweep from 0.30 to 0.80 V or from 0.35 to 0.95 V printed mismatch_ua and icp_ua without any message. The icp figures were then read at a control voltage other than 0.60 V.

**Cause.** The measure takes the largest up to down gap over whatever points the sweeps hold, and reads the pump current at index 30, which is 0.60 V only for the sweep of the bench.

**Fix.** Every curve must hold 61 points, running from 0.30 V with 0.60 V at index 30, or the measure stops with an error. A missing sweep leaves its curve at one point, so it fails the same check. The typical run of the cp bench prints the same figures as before.
