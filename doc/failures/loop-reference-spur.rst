Loop: reference spur above -60 dBc
==================================

**Failing case.** The typical settling run carries 7.33 mV at 125 MHz on vctrl over its last 1 us. With the fitted oscillator's local gain at the lock point (84.6 MHz/V at 0.5869 V) this is a sideband of -52.1 dBc at the oscillator, against at most -60 (ref_spur, loop bench, extracted pump, build/loop_r16r23, typical).

**Cause.** With offset code 3 the sink draws 12 uA all the time and the PFD balances it with an up pulse of about 1 ns in every reference cycle. The pulse's 100 fC lands on C2 at once and the sink takes it back over the whole cycle, so the pump node saws at 125 MHz, and R2 and C3 pass part of that saw to vctrl.

**Fix.** None has been tried yet, so no attempt is recorded. The ripple falls with a lower third pole and with an offset charge that is drawn close in time to the up pulse that cancels it (for example a sink switched on for a fixed window each cycle), within the phase_margin and jitter rows.
