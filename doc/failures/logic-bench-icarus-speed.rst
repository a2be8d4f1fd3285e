Logic bench: model too slow in Icarus
=====================================

**Failing case.** The logic closed around the loop model ran 700 reference cycles a second in Icarus. One calibration takes about 150,000 cycles, so the 48 runs of the logic bench would have taken about three hours.

**Cause.** The model finds each divider edge in several steps and advances the filter exactly at every step, and Icarus interprets each of these real-number updates.

**Fix.** The logic bench builds the same sources once with Verilator (--timing), which runs about 43,000 cycles a second, and picks the model's variants by plusargs in that one build. The unit tests of the sequencer are built the same way (80 s in place of 280 s). The reset test stays in Icarus.
