CI: past its 120 minutes on a slower machine
============================================

**Failing case.** CI did not finish ``.ci/run`` of 8a44037 within its 7200 s,
so nothing landed. On this project's machine the whole run of 2b95b01 took
7456 s: the spec check 5113 s, in which the pulse bench passed its former
30-minute time-out at typical and fast, and the faults check 2194 s. With the
pulse bench's time-out at 60 minutes its runs would have run on, so 8a44037
needed still longer.

**Cause.** The spec check is bound by CPU, as every core is busy through most
of it, and its CPU had grown: the cal bench's second sweep doubled its
calibrations to some 3200 a run, at 0.3 s of CPU each in the Verilator
testbench with ``--timing``; the tone run of the PFD and pump into the filter,
68 reference cycles on the extracted pump at a 50 ps step limit, took 21
minutes under load; the flow's detailed route took 3658 s of CPU, starting
from 3737 violations. The calibration and pulse benches, whose rows are the
project's own, started last, so their runs formed the tail of the spec check.
In the faults check the R1 fault runs the model bench again on two of the
eight cores for each of the four faults, so its corners follow one another
behind the tone run.

**Fix.**

- The calibration testbench is a C++ top without ``--timing``, three times
  faster per calibration. Both images printed the same figures in all 4908
  calibrations compared (the 1636 words of the grid and the sweep on three
  band tables).
- The tone run uses KLU and a 200 ps step limit. Its gain moved by under
  0.1 % and its lag by under 0.01 deg at typical; the runs about the zero
  lead keep the default solver and 50 ps, because KLU moved the swung run's
  slope by 1 % and the fractional spur by 7.7 dB.
- The pulse and vco benches use KLU. Their figures at typical and fast moved
  by 0.1 % or less, except the band overlap (113.4 to 114.7 %).
- KLU is not used in every deck, because it refuses a nodeset on a node with
  no matrix entry, which stopped the model bench's control-port run.
- Cells are padded by one site and global routes are steered further off
  Metal2 and Metal3, so the detailed route starts with 2274 violations and
  the flow takes 1716 s of CPU against 3158 s (setup slack 0.5566 ns, hold
  0.0413 ns, no violation, in a run of the flow alone).
- The calibration and pulse rows stand first among the project's own rows,
  so signoff starts those benches before the short ones.
- ``make check`` runs the pump's configuration beside the main one.

**Result.** ``.ci/run`` on a clean clone of ab3e23e, which holds all of the
above but the last two, took 7695 s on 8 cores: the spec check 5819 s, the
faults check 1869 s. A flow search on three cores ran beside it for its first
64 minutes, so the machine carried a load of 17 to 19. The logic bench then
passed its 30-minute time-out, which gave spec ERROR and left the logic fault
nothing to catch; its time-out is now 60 minutes. The cal bench's runs took
24 to 26 minutes against 22 to 26 before, with half the CPU. The loop bench's
corners took 66 to 71 minutes, its settling run and its ten transistor cycles
side by side, and the pulse bench's slow and fast corners started 74 minutes
in, so the pulse rows now come first. In the faults check the R1 fault's
model runs took two rounds of some 19 and 15 minutes. No whole run of the
tree with the last two changes was made, so whether CI now ends within 7200 s
is not known; ``signoff/pending`` (ci_time) holds the figures.
