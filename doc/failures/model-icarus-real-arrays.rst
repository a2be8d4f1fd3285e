Model: multidimensional real arrays read as zero in Icarus
==========================================================

**Failing case.** With the filter's modes copied into arrays such as real vector_table [8][2][3][3], the control voltage stayed at 0 V from the first event (Icarus 13, loop_tb).

**Cause.** Icarus read back zeros from the unpacked real arrays of more than one dimension, while the table functions behind them returned the right values.

**Fix.** Every table of the model is a one-dimensional real array indexed by a computed offset. The copies themselves are kept, because calling the fit's case functions at every event made Icarus about three times slower.
