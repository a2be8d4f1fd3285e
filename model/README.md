# stiquad loop model

## 1 Design

The loop model is a real-number SystemVerilog model of every analog block of stiquad, with the ports of the analog top level as the logic sees them. Each block is one module in its own file. Its parameters come from one generated include file a corner, which the model bench (`scripts/model_bench.py`) writes from transistor runs at that corner into its run folder (`fit.svh`) and builds the model with. `make model CORNER=typical` copies the typical fit to `model/fit/typical.svh`, the fit that the logic bench and the bring-up run read. The model builds in Icarus (`iverilog -g2012`) and in Verilator (`--binary --timing`), and the logic, its testbench and the bring-up code close their loops around it.

The model is event driven. The filter's state is propagated exactly between events, in the modes of its state matrix, which the fit gives for each ctrim code with and without the force switch. The oscillator's phase grows by the fitted tuning curve, using the exact area of vctrl over each interval, and the divider finds the oscillator edge that ends a division from that phase. The pump's current is read from its measured DC curves at the trim in use and at the present pump-node voltage, and it is read again every 50 ps while a pump pulse lasts, so the charge of a pulse follows the curve as the node moves. The charge that the switches add to the DC curves is taken from a pulsed run of the PFD and pump. After each reset the model adds it over one 50 ps tick, as a function of the lead of the divider edge behind the reference edge. The state is also sampled at every reference edge, so that vctrl and the phase are exact there once a cycle.

## 2 Blocks

The table below lists the block models and what each takes from the fit.

| File | Block | Behaviour | From the fit |
|---|---|---|---|
| `bias.sv` | bias | force taps after a start-up delay | vfrc_lo, vfrc_mid, vfrc_hi, start-up time |
| `pfd.sv` | pfd | D flops tied high, reset after a delay, held by pfd_hold | reset pulse width |
| `lockwin.sv` | lockwin | slip when up or dn is still high a window after its edge, latched on the falling reference edge | window (2.1 ns, from the lockwin design) |
| `cp.sv` | cp | up and down curves against trim and voltage, offset sink and cal_up as shares of them, switching charge after each reset, gating as drawn, force to a tap | curves at trims 0, 32 and 63, shares, switching charge against lead, force resistance |
| `lpf.sv` | lpf | C1 R1 C2 R2 C3 with ctrim, exact propagation | element values with the pump's output on C2, control-port capacitance |
| `vco.sv` | vco | band and vctrl to frequency, phase accumulated from a start-up delay after the bias, with a shift toward the slow-and-cold crossing set by `cold_share` | tuning curves at 0.3 to 0.9 V in 0.1 V steps, start-up time |
| `qdiv.sv` | qdiv | half the oscillator's phase and frequency | none |
| `mmd.sv` | mmd | 16 + p oscillator cycles, p read one input cycle after the output rises | divider delay |
| `ramp_cmp.sv` | ramp comparator | vctrl above vfrc_hi plus an offset, after a delay | offset and delay |
| `vwatch.sv` | vwatch | vctrl below 5/16 or above 11/16 of vdd, from the force taps | none |
| `stiquad_model.sv` | top level | wiring | none |

The oscillator's `cold_share` (0 by default) moves every tuning curve from the fit toward the slow-and-cold crossing (ss, -40 C, vdd 1.14 V). At 1 each point of the 0.1 V grid rises by the mean shift, over the bands that both fits measured, between the model bench's fit at the slow corner (`model/fit/slow.svh`) and its fit at that crossing (`model/fit/slow_cold.svh`, from `make crossing-model`): 14.9, 17.8, 20.4, 21.4, 20.1, 18.2 and 16.2 MHz at 0.3 to 0.9 V over bands 22 to 30. `model/cold_shift.py` writes the shift as `model/fit/cold_shift.svh` (`make cold-shift`). The shift is largest near vfrc_mid, so the local gain rises in the lower half of the range and falls in the upper half as the die cools. The logic bench ramps it on the slow fit, and the same shift on the typical fit.

Outside its measured range each pump mirror falls linearly to zero at its own rail, so the filter stays between vss and vdd. The tuning curves are extrapolated linearly beyond 0.3 and 0.9 V. Bands that the channel grid does not use are not measured at a corner and follow the mean band step of the measured ones.

## 3 Ports

The ports of `stiquad_model` are those of the analog top level as seen by the logic.

| Port | Direction | Width | Function |
|---|---|---|---|
| refclk | in | 1 | 125 MHz reference |
| en | in | 1 | bias, oscillator and dividers on |
| band | in | 5 | oscillator bank, 31 at the top of the range |
| trim | in | 6 | pump current, (32 + trim) / 64 of 100 uA |
| offset | in | 2 | pump offset sink, 4 % of Icp a code |
| cal_up | in | 1 | pump sources Icp / 64 into the filter while frc is low |
| frc | in | 1 | filter forced to the selected tap |
| frc_sel | in | 2 | 0 vfrc_lo, 1 vfrc_mid, 2 or 3 vfrc_hi |
| ctrim | in | 3 | filter capacitor trim, code 3 nominal |
| pfd_hold | in | 1 | PFD held in reset |
| p | in | 4 | divider modulus 16 + p |
| fb | out | 1 | divider output |
| slip | out | 1 | lock window flag |
| ramp_hi | out | 1 | filter voltage above vfrc_hi |
| vctrl_low | out | 1 | filter voltage below 5/16 of vdd |
| vctrl_high | out | 1 | filter voltage above 11/16 of vdd |
| vctrl | out | real | control voltage, for observation |

## 4 Building

The sources are listed in `model/files.f`, in compile order, relative to the project root. The model folder must be on the include path. The typical fit is used unless STIQUAD_FIT names another by its absolute path, for example the `fit.svh` of a model bench run at the slow corner. The time precision is 1 fs, because 1 ps rounding of the divider's period moved a 16384-cycle count of the logic tests by about one edge (failure note "Logic tests: divider periods rounded to 1 ps").

```
iverilog -g2012 -I model -o loop.vvp $(cat model/files.f) rtl/hk_mash.sv rtl/pword.sv model/loop_tb.sv
verilator --binary --timing -Imodel --top-module loop_tb $(cat model/files.f) rtl/hk_mash.sv rtl/pword.sv model/loop_tb.sv
```

`model/loop_tb.sv` closes the loop around the modulator from a preset band, trim and control voltage, and prints the mean frequency error over the last 64 reference cycles. With `+record=FILE` it writes the oscillator phase at each reference edge, less the channel's, which the model bench uses for spurs and for the folding check.

`model/step_tb.sv` runs the same loop from the loop bench's settling-run start (preset control voltage, codes, first divider edge and reference phase) and writes vctrl's area at every reference edge. The loop bench builds it in Icarus with a fit of its own: the oscillator curve of its band, the filter, PFD reset and pump curves measured beside the settling run, the pump's output capacitance on C2, and an offset share set from a pulsed run of the PFD and pump at the lead of zero net charge, in the same way as the model bench (`scripts/pump_pulse.py`). The step takes no switching charge, so it keeps the DC slope of the fits that the failure note "Loop: model and settling run apart on the phase step" compares. Its step response, the mean vctrl of each reference cycle, is compared with the settling run's for the row model_agreement.

## 5 Model bench

The model bench is a command bench (`model`) with every analog block in its cell list. At each corner it measures the blocks through the corner's header and netlist, writes the fit, chooses the band, trims and lock voltage of every channel of the grid as the logic would, and runs the model on each channel. The measurements are listed below.

| Run | Measured |
|---|---|
| pump | bias taps; up and down DC curves from 0.10 to 1.10 V at trims 0, 32 and 63; offset and cal_up shares at 0.6 V; force resistance at vfrc_mid |
| pump_port | capacitance of the idle pump's output at vfrc_mid, trim 32, added to the filter's C2 |
| filter | every rppd and cap_cmim of the filter alone, at its corner value, each capacitor placed on its node and trim bit |
| pulse_centre | PFD, lock window and pump into the filter at trim 32, vfrc_mid, ctrim 3 and the planned port capacitance, leads within 0.4 ns of the DC pump's zero lead as in the pulse run; the lead where a line through the charges crosses zero |
| pulse | PFD, lock window and pump through kit buffers into the filter charged to the lock voltage, offset code 3, at the trim that most channels use and the chosen ctrim; leads within 0.8 ns of the centre in 0.2 ns steps, each after a cycle at the centre; the net charge per cycle at each lead and the mean of the pump node |
| pfd | reset pulse width and edge rate with ref and fb together |
| rampcmp | the rampcmp bench's circuit ramped through vfrc_hi at 55 and 27.5 mV/us; the comparator's trip after each crossing |
| bias_start | bias block enabled with the pump, the HBT receivers and the comparator on its outputs; the time until the pump's reference, an HBT reference and the force taps stay within 1 % |
| vco_start | oscillator, quadrature divider and first divider cell enabled with the bias running, band 15 at vfrc_mid, the tank kicked by its thermal charge at the enable; the time until the tank's peaks reach 90 % of their final height |
| vco_probe, vco_bands | bands 31, 16 and 0 at vfrc_mid, then every band that the grid chooses at 0.3 to 0.9 V, each in one transient and loaded as in the vco bench, and the control-port capacitance from the charge of a 0.1 V step |
| divider | oscillator edge to divider output at 3.3 GHz, stage by stage, and the output edge rate |
| noise | pump output current noise with both mirrors on and idle with the offset, and vctrl noise of the filter, by .noise with the sparse solver |

The band of a channel is the one whose frequency at vfrc_mid lies nearest the channel. The pump trim sets Icp times the local gain at the expected lock voltage to 100 uA times 80 MHz/V, the filter's nominal product (fc 2.0 MHz). The ctrim code is the one whose R1 times total capacitance lies nearest the nominal. The pump offset code is 3 (12 % of Icp), the 12 uA that the filter design assumes.

The pulse run sets two parts of the pump's fit, in the same way as the loop bench's model step. The offset share is scaled so that the model's pump, with its DC currents and the PFD's reset overlap, carries no net charge at the lead where the pulse run's charge crosses zero. The switching charge is what the pulse run carries at each lead beyond that model pump, divided by the mean of the up and down currents at the run's trim and voltage, so the model scales it with its own curves at other trims. Beyond the measured leads it holds its end values.

The pulse run drives the filter, because each pulse moves the pump output by some 0.2 V and the mirror drains take part of the charge, which a held output hides. Its leads go to either side of the centre in turn, so the mean current stays near zero and the pump node near the lock voltage. The centre is the zero lead of pulse_centre. Where the run's own zero lead lies more than 0.1 ns from it, the run is repeated about its own zero lead, and a run whose four-cycle means of the pump node leave the lock voltage by more than 0.1 V fails.

This run describes the pump in lock, and a run with out held does not. The loop bench's settling run, run again with the pump's output current saved, gives a charge that rises by 46.9, 40.8 and 68.4 uA per ns of lead over its last 256 cycles at typical, slow and fast, and by a further 5.8 to 8.0 uA per ns of the previous cycle's lead. At the same trim and lock voltage the swung run gives 46.2, 39.5 and 66.8 uA with zero leads within 20 ps of the loop's, and the held run 89.4, 77.9 and 121.3 uA (`make pump-in-lock`, `scripts/pump_in_lock.py`, build/pumpfit/CORNER, failure note "Model: pump gain halved under the modulator's excursions"). The model's pump has no memory of the previous lead, which the fit puts at an eighth to a sixth of the slope.

The pulse run reads each cycle's charge against that cycle's own lead, but a lead also leaves charge for the next few cycles, which the loop sees near its crossover. The tone run therefore drives the PFD and pump into the filter once more, at the same trim and level, with the lead swept by 0.2 ns at fref/64 (1.95 MHz) about the zero lead, four cycles to start and one whole period, and takes the charge per unit lead at that frequency as a complex gain (`pump_pulse.tone_gain`). A held run with out at the level gives the slope of charge against lead, and pump_lock_gain is the tone's gain over it. The switching charge then gets a straight line through the zero lead that brings the table's slope to the tone's gain (`pump_pulse.scaled_switching`), so the model's time-domain runs take that gain, and the linear loop takes the gain and its lag.

The linear loop runs each channel at the band, trim and lock point that the logic's cold start sets (the middle of vctrl's span in lock; a channel whose cold start failed takes the plan's own and says so), with the local oscillator gain from the parabola through the three nearest points of the tuning curve, the pump's gain from the scaled table at that trim and voltage with the tone's lag, the window and ramp comparators' input capacitance on vctrl in C3 (an ac run of the two comparators, 0.088 pF), and half a reference period of delay for the PFD's sampling. The phase margin, the crossover and every line of the jitter estimate but folding are figured with it. The calibration trims Icp for the DC current, so with 0.71 to 0.76 of it at crossover the loop crosses over at 1.34 to 1.64 MHz instead of 2.0 MHz. The figures at the DC current and the plan's trims are printed beside them (fc_dc_min_mhz, fc_dc_max_mhz, pm_dc_deg).

The ramp comparator trips a fixed delay after vctrl passes vfrc_hi plus an offset. The two ramps give both, since the trip comes (delay + offset / slope) after the crossing, and the first ramp reproduces the rampcmp bench's threshold error and delay. The model uses the one delay for both edges of ramp_hi, and the logic reads only the rising one. The bias start and the oscillator start are the delays of `bias.sv` and `vco.sv`, so the oscillator runs BIAS_START + VCO_START after en.

The block runs are made two at a time. The pump, the oscillator and the pulse run follow one another on the bench's own thread, and the other runs go on a second thread beside them; the comparators' load runs early there, because the plan waits for it. The tone run, the longest of the bench (some 9 minutes alone), starts on a thread of its own as soon as the plan gives its trim and level. The model on every channel and the cold start of every channel are then shared between the two threads. The cold start's testbench is built at -O2, which takes about a quarter off each run.

The figures are printed in the units of their rows.

| Figure | Unit | Meaning |
|---|---|---|
| pm_deg | deg | least phase margin of the open loop over the grid, at the logic's bands, trims and lock points, with the measured filter and the comparators' load, the pump's gain and lag at crossover, the PFD's delay and the local oscillator gain |
| fc_min_mhz, fc_max_mhz | MHz | least and largest crossover of the same loop over the grid |
| pump_lock_gain | | the tone run's gain at fref/64 over the slope with out held |
| spur_dbc | dBc | highest fractional spur beyond 2 MHz over the grid, from the model's phase at 16384 reference edges (flat-top window, each sideband half the peak) |
| jitter_ps | ps | root sum of squares of the sources below, at the channel with the largest sum (an estimate) |
| lock_failures | channels | channels that do not calibrate and lock from power-up in the logic's own testbench around this corner's fit |

## 6 Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate. Each source is turned into a one-sided phase density at the oscillator and integrated from 10 kHz to 62.5 MHz.

| Source | How it is estimated |
|---|---|
| modulator | HK-MASH 1-1-1 quantization, shaped by (1 - z^-1)^2, through the closed loop |
| pump | .noise of the pump output current, referred to phase through the pump's gain in lock; the gated part scales with the pump's duty (the pulse run's zero lead plus the reset) for its white part and with the duty squared for its flicker part, and the offset sink runs continuously |
| pfd, divider | kT/C of a 20 fF edge over the measured edge rate, white at the reference rate |
| filter | .noise of vctrl from the filter's resistors, through the oscillator gain, high-passed by the loop |
| oscillator | a kick run at the band and lock voltage of the 3.30 GHz channel gives the phase sensitivity of each tank node, and .noise at eight bias points of one cycle gives each device's current into the tank (scripts/isf.py). White noise at the carrier enters through the mean square of the weighted current and flicker through its mean. The tail's flicker goes through the measured frequency pushing, and the varactor wells' noise through each pair's share of the gain |
| reference | crystal with -135 dBc/Hz at 10 kHz falling as 1/f^2 to a -150 dBc/Hz floor |
| folding | the model's own phase record against the linear modulator estimate, as the root of the difference of squares |

Every source but folding goes through the open loop at the pump's gain in lock (section 5). The sources are gathered into the lines of the architecture's jitter budget, and each line is printed as a figure (jitter_modulator_ps and so on) beside its budget in the log. The pump's line holds the PFD's edge noise.

| Line | Sources | Budget (ps rms) |
|---|---|---|
| modulator | modulator | 1.20 |
| folding | folding | 0.30 |
| pump | pump, pfd | 0.40 |
| filter | filter | 0.30 |
| divider | divider | 0.15 |
| oscillator | oscillator | 0.15 |
| reference | reference | 0.15 |

The folding line is only as good as the record, which is 131 us long and so starts at about 7.6 kHz. The expression that gave the oscillator line before (sinusoidal tank, coil loss, noise factor 2) is still printed as oscillator_expression_dbc beside the kick run's oscillator_ssb_dbc.

## 7 Results

The figures of the model bench are given below, with the pump extracted and every other block a schematic, from the whole run of 5752b0f (build/signoff/stiquad/spec/model/CORNER of that run).

| Figure | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| pm_deg (deg) | at least 50 | 50.23 | 44.91 | 50.05 |
| fc over the grid (MHz) | 1.8 to 2.2 | 1.344 to 1.558 | 1.340 to 1.612 | 1.389 to 1.643 |
| pm and fc at the DC current and the plan's trims (deg, MHz) | | 49.75, 1.82 to 1.89 | 48.87, 1.73 to 1.80 | 49.30, 1.93 to 2.01 |
| spur_dbc (dBc) | at most -40 | -49.90 | -49.82 | -52.38 |
| jitter_ps (ps, estimate) | at most 1.5 | 1.434 | 1.542 | 1.611 |
| lock_failures (channels) | 0 | 0 | 0 | 0 |
| pulse run trim, level | | 32, 0.594 V | 32, 0.572 V | 30, 0.648 V |
| pulse run zero lead (ns), slope (uA per ns) | | 1.154, 48.1 | 1.097, 39.3 | 1.246, 58.2 |
| tone run: gain (uA per ns), lag (deg), share of the DC current | | 67.4, 2.5, 0.709 | 61.7, 4.7, 0.760 | 77.6, 2.4, 0.705 |
| held slope (uA per ns), pump_lock_gain | at least 0.85 | 95.3, 0.707 | 81.5, 0.756 | 111.2, 0.698 |
| pump gain in lock over the grid (uA) | | 58.2 to 89.5 | 56.1 to 75.3 | 76.4 to 97.9 |
| bias start (ns), oscillator start (ns) | | 430, 33.7 | 522, 43.8 | 344, 28.2 |
| ramp comparator offset (mV) and delay (ns) | | -0.511 and 30.04 | -0.970 and 35.45 | -0.419 and 25.02 |
| wall time beside the rest of the sign-off (min) | | 30.1 | 30.6 | 33.4 |

The lines of the jitter estimate at the channel with the largest sum of each corner are given below in ps rms.

| Line | Budget | Typical | Slow | Fast |
|---|---|---|---|---|
| modulator | 1.20 | 0.548 | 0.498 | 0.635 |
| folding | 0.30 | 0.320 | 0.450 | 0.959 |
| pump | 0.40 | 1.258 | 1.353 | 1.110 |
| filter | 0.30 | 0.215 | 0.252 | 0.150 |
| divider | 0.15 | 0.004 | 0.007 | 0.002 |
| oscillator | 0.15 | 0.110 | 0.146 | 0.073 |
| reference | 0.15 | 0.106 | 0.110 | 0.110 |
| total | 1.36 | 1.434 | 1.542 | 1.611 |
