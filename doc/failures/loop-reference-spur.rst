Loop: reference spur above -60 dBc
==================================

**Failing case.** The typical settling run carries 7.33 mV at 125 MHz on vctrl over its last 1 us. With the fitted oscillator's local gain at the lock point (84.6 MHz/V at 0.5869 V) this is a sideband of -52.1 dBc at the oscillator, against at most -60 (ref_spur, loop bench, extracted pump, build/loop_r16r23, typical).

**Cause.** With offset code 3 the sink draws 12 uA all the time and the PFD balances it with an up pulse of about 1 ns in every reference cycle. The pulse's 100 fC lands on C2 at once and the sink takes it back over the whole cycle, so the pump node saws at 125 MHz, and R2 and C3 pass part of that saw to vctrl.

**Fix.** The ripple falls with a lower third pole and with an offset charge that is drawn close in time to the up pulse that cancels it, within the phase_margin and jitter rows. One attempt on the pump is recorded below. The loop bench was not run on it, so ref_spur is still open.

**Windowed offset sink.** The sink draws its charge only in a window opened inside the pump by the up pulse's rising edge, which in lock falls on the reference edge. A kit flop clocked by up sets win, an rppd and cap_cmim delay and an inverter reset it, and the window gates each enabled slice onto out. Each slice is six times as wide as before, so for a window of about 1.3 ns the charge per cycle of every code stays where it was. Outside the window an enabled slice is steered into a PMOS diode at od instead of being switched off. With the slices simply switched off, the 4 um mirror devices fell into triode and gave some 40 fC of channel charge to out at every turn-on (code 1 gave 89.8 fC against 33.8). The pump's ports are unchanged.

The development decks (build/dev/offdeck.py) drive the schematic pump from the PFD through kit buffers. The charge deck holds out at 0.60 V at zero phase error and steps the offset code through 0, 1 and 3, five cycles each, and the charge of a code is its last three cycles less code 0's. The ripple deck loads out with the loop filter (ctrim 3) and 0.23 pF at vctrl, holds the feedback edge a fixed time behind the reference with code 3, and takes the 125 MHz amplitude from the last eight cycles after removing the linear drift. At a 1 ns lead the up pulse carries less charge than the sink, so out drifts and the two charges cancel less than they would in lock. The deck was therefore also run at the lead where the up pulse's charge about equals each sink's code 3 charge (1.30 ns for the old sink, 1.37 ns with the window).

The charge per cycle of the offset, old sink against the windowed sink (rppd 14 um), is given in the table below.

=========  ========  ===========  ===========  ===========
Corner     Code      Old (fC)     Window (fC)  Change
=========  ========  ===========  ===========  ===========
typical    1         33.8         31.7         -6.1 %
typical    3         123.6        130.4        +5.5 %
slow       1         28.4         35.2         +24 %
slow       3         101.7        141.1        +39 %
fast       1         40.5         27.2         -33 %
fast       3         150.8        114.2        -24 %
=========  ========  ===========  ===========  ===========

The old sink's charge follows the pump current, which at nominal trim is lower at slow and higher at fast. The window moves the other way and by more, because it is slower at slow (1.14 V, 125 C) and faster at fast (1.26 V, -40 C), so the sink's share of Icp changes by -33 to +39 % across the corners against the 10 % that the loop bench's start phase and the model's offset share allow. In this deck code 3 of the old sink is 3.65 times code 1 rather than three times, so the 8 % slice carries some 2.65 times the 4 % slice's current. With the window the ratio is 4.1, for a reason not yet looked into.

The ripple at the typical corner is given in the table below (build/dev, files old_r_tt, win_r_tt_16 and win_r_tt at 1 ns, old_r_tt_bal and win_r_tt_bal at the balanced lead).

====================  ========  ==============  ==============  ==============
Sink                  Lead      out, 125 MHz    out, p-p        vctrl, 125 MHz
====================  ========  ==============  ==============  ==============
Always on             1.00 ns   63.7 mV         208 mV          4.38 mV
Window, rppd 16 um    1.00 ns   40.4 mV         175 mV          2.77 mV
Window, rppd 14 um    1.00 ns   37.5 mV         172 mV          2.58 mV
Always on             1.30 ns   79.0 mV         248 mV          5.44 mV
Window, rppd 14 um    1.37 ns   28.8 mV         132 mV          1.99 mV
====================  ========  ==============  ==============  ==============

A first version with a 2 ns window (four times the slices, rppd 31 um) gave 50.0 mV at out and 3.45 mV at vctrl. The gain from the window is set by how well its charge lines up with the up pulse, since the two cancel at 125 MHz only where their centres and charges agree. The window opens some 0.2 ns after up through the flop and the gates, so a 2 ns window is centred some 0.7 ns after a 1 ns up pulse.

The pulse bench runs with the offset off, so the window only adds the flop's clock load to up. At the typical corner on the schematic pump the figures are given in the table below (build/pulse_old_tt and build/pulse_win_tt).

====================  ==========  ==========
Figure                Old         Window
====================  ==========  ==========
gain_ratio_min        1.0208      1.0355
gain_ratio_max        1.0482      1.0463
mismatch_ua           1.832       1.692
linearity_pct         6.36        6.07
step_settle_ns        6.69        6.71
charge at zero, 0.60  -0.21 fC    -0.20 fC
====================  ==========  ==========

At the balanced lead the window leaves 8.7 dB less ripple on vctrl (4.6 dB at 1 ns). Taken alone, that would bring the -52.1 dBc of the typical settling run to about -61 dBc, and with the 5 dB expected of the re-placed filter to about -66 dBc. This is arithmetic on schematic decks, not a loop run. The pump's noise with the window was not simulated. The slices' own flicker noise reaches out for a sixth of the cycle at six times the width, but the noise that comes down the vtn gate line is passed in full.

The windowed sink is not applied, because its charge does not hold over the corners. It also needs the loop bench's settling run at every corner (ref_spur, the phase error's lead, the tone row), the noise run of the jitter estimate, the ripple deck at the lead where the charges balance, and a window whose charge holds over the corners, for instance one timed from a replica of the pump's own reference current into cap_cmim rather than from gate delays. About half of the window is the delay of the flop and the gates, which the rppd in rref does not track. The slices grow from 31 to 184 um of 4 um gate on vtn, and the steered slices draw their current at all times (some 93 uA at code 3 against 15 uA before). The layout script must draw the window, the diode and the wider slices.
