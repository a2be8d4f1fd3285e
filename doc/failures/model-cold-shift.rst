Model: the cold shift was taken at the ends of the control range
================================================================

**Failing case.** The model moved every tuning curve toward slow and cold by 14 MHz at 2.869 GHz to 17 MHz at 3.380 GHz, the same at every vctrl, and kept the fitted gain. The model bench's fits at slow and at slow_cold, once the crossing run passed, shift bands 22 to 30 by 20.2 to 22.2 MHz at vfrc_mid and by 13.7 to 17.0 MHz at 0.3 and 0.9 V.

**Cause.** The shift came from the vco bench's range ends, at 0.3 and 0.9 V, because the model bench found no operating point at slow_cold. The varactor's shift is largest near the middle of the range, so the gain rises in the lower half of the range and falls in the upper half as the die cools.

**Fix.** model/cold_shift.py writes model/fit/cold_shift.svh, the mean shift of each 0.1 V grid point over the bands that both fits measured (14.9, 17.8, 20.4, 21.4, 20.1, 18.2 and 16.2 MHz from 0.3 to 0.9 V). The oscillator model shifts the curve and its gain by it, and the logic bench judges the gain after a step on the shifted curve.

**Test.** tests/test_cold_shift.py, and the logic bench's temperature cases (step_gain_error 18.84 %, from 8.59 % with the former shift).
