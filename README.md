# stiquad

stiquad is a fractional-N clock synthesizer IP on IHP SG13G2 for a four-way time-interleaved ADC. An npn13G2 LC oscillator runs at 3.20 to 3.36 GHz, and a CML divide-by-two turns it into four phases at 1.60 to 1.68 GHz, each driving a 150 fF ADC clock load. The loop compares a 125 MHz reference with the oscillator divided by 25.6 to 26.88. A TSPC phase-frequency detector drives the current-compensated 100 uA charge pump into a third-order passive filter. The feedback divider is a chain of four 2/3 cells whose modulus is set by a 13-bit HK-MASH 1-1-1 modulator. Calibration logic searches the band, measures the oscillator gain and the filter's RC, trims the pump current and the filter, and watches lock.

The charge pump is what sets the design apart. On each side a sense device on the pump output feeds a compensator mirror, which adds charging current as the up mirror leaves saturation near the top of the control range, and discharging current as the down mirror does near the bottom. The compensation is static, with no amplifier loop, so it follows the operating point and not the per-cycle steps of the pump output. Up and down currents stay matched from 0.30 to 0.90 V.

```
 ref 125 MHz ──► PFD ──up/dn──► CP ──► LPF ──vctrl──► VCO ══► QDIV ══► CLKBUF x2 ══► I+ Q+ I- Q-  (150 fF each)
                  ▲ fb  ▲ hold │             │                 ║
                  │     │      └─► LOCKWIN   └─► RAMPCMP       ╚══► DIV23 CML ─► CML2CMOS ─► DIV23 TSPC x3 ─► RETIME ──┐
                  └─────┼──────────────────────────────────────────────────────────────────────────────────────────────┘
 logic: APB registers, sequencer, band search, gain and RC measurement, trims, lock and loss, HK-MASH ──► p[3:0], band, trims
```

## 1 Status

The charge pump is drawn (`layout/cp.py`) and every bench simulates its extracted netlist. The other circuits are simulated as schematics with estimated wire loads. The logic, the real-number loop model, the bring-up code and the logic's run through the stock OpenROAD flow are built, and the flow meets its slack and routes without violation. What is still missed or not built is listed in `signoff/pending`, which CI prints.

The loop bench closes the loop in two runs, as the specification allows for a loop whose whole transistor run would take hours. The settling run (transistor pump, PFD, lock window, filter, ramp and window comparators, bias and logic, with the oscillator and divider fitted at the corner) runs 3 us from a 0.2 ns phase error at the filter's nominal gain, with pump offset code 3 (12 % of Icp), which keeps the phase error on one side. Its lock figure is the worst of the last four 64-cycle windows, and it also gives the slips that the lock window flags in the last 256 cycles, the largest tone beyond 2 MHz and the 125 MHz reference spur. The model, fitted to block runs made beside it, runs the same phase step, and the two responses are compared (model_agreement). Ten reference cycles of the whole transistor loop check each division against 16 + P and the sign of each pump correction, and give the power. They run beside the settling run, started in the lock that the fit predicts.

The calibration takes the band nearest the channel at the middle force tap, reads the gain at the expected lock point from the three taps' counts, and trims the pump for 100 uA times 80 MHz/V. Where the lock point falls outside the taps or the gain outside the trim's quotients (31 to 99 sixty-fourths of the nominal current), it tries the other band that brackets the channel once. When neither band holds the channel within its taps at a quotient the trim reaches, a band whose lock point lies at most a quarter chord past its outer tap (1/32 of vdd, half way to the watch tap) is taken with its trim, and failing that a band too flat for the trim (quotient 100 to 158) at the largest trim, with its loop gain 0.60 to 1 of nominal; only when no band can be taken does the calibration fail. The cal bench runs that calibration in the logic itself (Verilator) on band frequencies from transistor runs of the oscillator at the three force taps, loaded as in the top level, for the 35 grid channels and for channel words through 3.20 to 3.36 GHz in 0.1 MHz steps. It sweeps the range a second time on its band table with each band's chords at 0.80 about vfrc_mid, bands flatter than the transistor runs give. `make cal-crossings` runs it at all 24 crossings of process, supply (1.14 to 1.26 V, 2.375 to 2.625 V) and temperature (-40 and 125 C), and every word of the grid, of the sweep and of the sweep at 0.80 of the chords calibrates at all of them, with loop gains of 0.911 to 1.077 of nominal on the run's tables and at least 0.722 at 0.80 of the chords (run of c857039, "stiquad crossing runs", section 9). Rows hold the grid and both sweeps at the crossings where the tuning curves move furthest (cal_refused_hot, cal_refused_hot_low, cal_refused_cold, cal_span_hot, cal_span_hot_low, cal_span_cold, cal_span_hot_flat, cal_span_hot_low_flat, cal_span_cold_flat). When the watch on vctrl steps the band as the die's temperature moves, the logic measures the gain on the new band again and sets the trim from it, with the loop open for about 0.53 ms, and the logic bench's temperature ramps give loop gains 3.4 to 18.8 % above nominal after the steps (row step_gain_error, missed, with the tap reading's own error as its cause).

The model bench takes the pump's gain at the loop's crossover from a run of the PFD and pump into the filter whose lead is swept at fref/64: 0.71, 0.76 and 0.71 of the DC current at typical, slow and fast, lagging 2.5 to 4.7 deg. A lead leaves charge for the next few cycles, which the swung pulse run's in-cycle reading misses. The linear loop runs each channel at the band, trim and lock point of the logic's cold start, with the comparators' 0.088 pF on vctrl and half a reference period of PFD delay. On that loop the phase margin is 50.19, 44.93 and 50.02 deg, missed at slow, the loop crosses over at 1.34 to 1.64 MHz, under the plan's 2.0 MHz (row loop_fc_low), and the jitter estimate is 1.431, 1.541 and 1.591 ps, missed at slow and fast (whole run of 252daf3). A filter placed again at the same reference spur reaches 45.5 deg at best, and trims that set every channel's gain exactly would give 46.9 deg (whole run of faea60d). On the same parts the margin falls as the loop gain rises, and without the pump's lag it would be 49.6 deg at slow, so the levers are the pump's lag at crossover and a filter placed for the real C2 and C3 at the plan's 2 MHz (`signoff/pending`, phase_margin, and design review R24).

In the whole runs of 5752b0f and faea60d the loop locks within 19.6, 8.55 and 17.1 ppm at typical, slow and fast in the worst of its last four 64-cycle windows, with no slip and no watch event in its last 256 cycles, the model agrees with the settling run within 11.6, 12.5 and 14.9 % of the step's peak, and the tone beyond 2 MHz is met at every corner (-45.9, -40.1 and -43.4 dBc). The lock figure at typical and the tone at slow pass by 0.4 ppm and 0.07 dB. The model's cold start calibrates and locks every grid channel at every corner, and in the run of faea60d the cal bench refuses no channel of the grid or the sweep at the three crossings of its rows. The rows missed are phase_margin (at slow), loop_fc_low and pump_lock_gain (at every corner), jitter (at slow and fast), kvco_min and cport (the oscillator, at every corner), pulse_gain_high, pulse_linearity and pulse_step_settle (the pump under pulses), and ref_spur (at fast, -58.4 dBc). Row trim_gain_error, added after those runs, reads 11.52, 10.81 and 16.23 % against at most 5 on the model bench's margins of the run of faea60d, so the logic's trims leave the loop gain up to 16 % off nominal. Each stands in `signoff/pending` with its analysis. No release run was made on this tree. The datasheet is doc/datasheet.rst.

## 2 Results

The table below comes from `scripts/results_table.py` applied to the spec/values.csv of the whole run of commit 252daf3 (`.ci/run` on a clean clone with an empty HOME, exit 0 in 3967 s). signoff/cp.toml ended in SIGNOFF PASS. The spec check of signoff/stiquad.toml passed 52 of 67 items, with every failed row on the pending list, and its faults check caught all four planted faults. The model bench's rows moved slightly from the whole run of faea60d (phase margin by up to 0.04 deg, jitter at fast from 1.611 to 1.591 ps), because the pump's pulse runs into the filter now start from nodesets on the HBT receivers. The pump rows, the pulse rows and the loop and model rows simulate the extracted pump with every other block a schematic, which signoff labels "schematic". Rows from the model bench are model figures fitted to those netlists at each corner, and the jitter is an estimate. Mismatch rows give the range over their 20 samples at typical. The cal rows are held at the temperature and supplies given beside their corner.

| Row | Unit, netlist | typical | slow | fast |
|---|---|---|---|---|
| range_low | GHz, schematic | 3.01 | 2.871 | 3.166 |
| range_high | GHz, schematic | 3.543 | 3.38 | 3.719 |
| band_overlap | %, schematic | 102.2 | 75.36 | 113.4 |
| pump_mismatch | uA, schematic | 0.4353 | 0.9473 | 1.057 |
| pump_mismatch_mc | uA, schematic | 0.4239 to 1.626 (20 samples) |  |  |
| pump_mismatch_stretch | uA, schematic | 0.4353 | 0.9473 | 1.057 |
| quadrature | deg, schematic | 0.02305 | 0.03029 | 0.01361 |
| quadrature_mc | deg, schematic | 0.126 to 1.169 (20 samples) |  |  |
| duty | %, schematic | 1.25 | 1.199 | 1.289 |
| duty_mc | %, schematic | 1.26 to 1.392 (20 samples) |  |  |
| phase_margin | deg, schematic | 50.19 | 44.93 | 50.02 |
| jitter | ps, schematic | 1.431 | 1.541 | 1.591 |
| jitter_stretch | ps, schematic | 1.431 | 1.541 | 1.591 |
| fractional_spur | dBc, schematic | -49.51 | -49.91 | -51.73 |
| cold_start | channels, schematic | 0 | 0 | 0 |
| lock_typical | ppm, schematic | 19.63 |  |  |
| lock | ppm, schematic | 19.63 | 8.55 | 17.14 |
| lock_point | V, schematic | 0.5881 | 0.5128 | 0.5302 |
| power | mW, schematic | 57.99 |  |  |
| model_agreement | %, schematic | 11.57 | 12.48 | 14.9 |
| logic_bench | configured | 0 |  |  |
| logic_cases | configured | 16 |  |  |
| reset | configured | 0 |  |  |
| bringup | configured | 0 |  |  |
| setup_slack | ns, configured | 0.6096 |  |  |
| hold_slack | ns, configured | 0.0434 |  |  |
| route_violations | configured | 0 |  |  |
| kvco_min | MHz/V, schematic | 50.51 | 40.15 | 47.26 |
| kvco_max | MHz/V, schematic | 90.98 | 84.91 | 99.55 |
| cport | pF, schematic | 0.3343 | 0.3103 | 0.3568 |
| mmd_moduli | schematic | 0 | 0 | 0 |
| lockwin_missed | schematic | 0 | 0 | 0 |
| lockwin_window_min | ns, schematic | 3.1 | 2.9 | 3.3 |
| lockwin_window_max | ns, schematic | 3.3 | 3.1 | 3.5 |
| pfd_hold | schematic | 0 | 0 | 0 |
| ramp_ratio | schematic | 1.017 | 1.248 | 0.7938 |
| lockwin_false | schematic | 0 | 0 | 0 |
| loop_count | schematic | 0 | 0 | 0 |
| loop_correction | schematic | 0 | 0 | 0 |
| pump_node_low | V, schematic | 0.4779 | 0.4156 | 0.3941 |
| pulse_gain_low | schematic | 1.038 | 1.09 | 1.018 |
| pulse_gain_high | schematic | 1.161 | 1.206 | 1.125 |
| pulse_linearity | %, schematic | 14.33 | 17.34 | 11.26 |
| pulse_mismatch | uA, schematic | 1.377 | 2.182 | 2.017 |
| pulse_step_settle | ns, schematic | 12.65 | 16 | 12.85 |
| pulse_lock_gain | schematic | 0.7232 | 0.7501 | 0.7182 |
| pump_node_high | V, schematic | 0.7175 | 0.6288 | 0.703 |
| pump_noise_up | pA/rtHz, schematic | 32.45 | 30.63 | 34.43 |
| pump_noise_idle | pA/rtHz, schematic | 4.413 | 4.133 | 4.687 |
| loop_tone | dBc, schematic | -45.93 | -40.07 | -43.44 |
| lpf_rc_trim | %, schematic | 0.0802 | 3.213 | 2.053 |
| lock_slips | schematic | 0 | 0 | 0 |
| lock_watch | schematic | 0 | 0 | 0 |
| ref_spur | dBc, schematic | -60.45 | -62.14 | -58.37 |
| rampcmp_threshold | mV, schematic | 1.127 | 0.8677 | 1.012 |
| rampcmp_delay | ns, schematic | 20.62 | 16.76 | 17.61 |
| vwatch_low | V, schematic | 0.3732 | 0.3537 | 0.3927 |
| vwatch_high | V, schematic | 0.8265 | 0.7846 | 0.8678 |
| pump_lock_gain | schematic | 0.7074 | 0.7561 | 0.6985 |
| loop_fc_low | MHz, schematic | 1.345 | 1.34 | 1.39 |
| loop_fc_high | MHz, schematic | 1.559 | 1.612 | 1.644 |
| trim_gain_error | %, schematic | 11.52 | 10.81 | 16.23 |
| step_gain_error | %, configured | 18.84 |  |  |
| cal_refused_hot | schematic |  |  | 0 (temp=125) |
| cal_refused_hot_low | schematic |  |  | 0 (temp=125 vcc=2.375 vdd=1.14) |
| cal_span_hot | MHz, schematic |  |  | 0 (temp=125) |
| cal_span_hot_low | MHz, schematic |  |  | 0 (temp=125 vcc=2.375 vdd=1.14) |
| cal_span_cold | MHz, schematic |  | 0 (temp=-40) |  |
| cal_refused_cold | schematic |  | 0 (temp=-40) |  |

The loop bench's own figures at each corner are given below, from the same run. The settling run's lock figure is the worst of its last four 64-cycle windows, the model's step response is compared with the settling run's over all its reference cycles, and the ten transistor cycles give the divisions, the corrections and the power.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| band, trim, ctrim, offset code | 19, 29, 3, 3 | 28, 30, 0, 3 | 9, 35, 7, 3 |
| last four 64-cycle windows (ppm) | 17.24, 19.63, 2.13, 1.97 | 4.34, 8.55, 3.57, 7.15 | 17.14, 5.52, -0.60, 6.30 |
| slips in the last 256 cycles, in all | 0, 1 in 375 | 0, 1 in 375 | 0, 1 in 375 |
| watch inputs high in the last 256 cycles, vctrl_low high in all | 0, 7 | 0, 21 | 0, 26 |
| largest tone beyond 2 MHz (dBc) | -45.9 at 4.88 MHz | -40.1 at 2.44 MHz | -43.4 at 4.88 MHz |
| 125 MHz ripple on vctrl (mV), local gain (MHz/V), reference spur (dBc) | 2.81, 84.5, -60.5 | 2.35, 83.1, -62.1 | 3.97, 75.9, -58.4 |
| vctrl (V) | 0.5881 | 0.5128 | 0.5302 |
| pump node in the last 64 cycles (V) | 0.478 to 0.718 | 0.416 to 0.629 | 0.394 to 0.703 |
| model against transistors, largest difference (% of peak) | 11.57 | 12.48 | 14.86 |
| divisions off 16 + P, wrong corrections | 0 of 10, 0 of 11 | 0 of 10, 0 of 11 | 0 of 10, 0 of 11 |
| power (mW) | 57.99 | 58.38 | 59.96 |
| CPU: fit, settling run, model step, start state, cycles, total (s), beside the rest of the sign-off | 198, 1422, 7, 568, 611, 3001 | 384, 1353, 6, 392, 631, 2973 | 281, 1251, 5, 296, 739, 2775 |

lock_typical and lock are met by the transistor loop at every corner, and no slip is flagged in the last 256 cycles. The one slip of each run falls on the phase step at its start, and so do the cycles in which vctrl_low is seen high: the step takes vctrl below the lower tap for a few cycles while the loop acquires, before the sequencer would act on it. loop_tone is met at every corner, and ref_spur at typical and slow.

The jitter estimate's lines are given below against their budget in the plan, in ps rms from 10 kHz to 62.5 MHz at the channel with the largest sum (model bench, same run). The linear loop takes the pump's gain at crossover from the tone run, 0.71, 0.76 and 0.71 of the DC current lagging 2.5, 4.7 and 2.4 deg, at the band, trim and lock point of the logic's cold start, with the comparators on vctrl and the PFD's delay. It crosses over at 1.34 to 1.56 MHz at typical, 1.34 to 1.61 at slow and 1.39 to 1.64 at fast, with a least phase margin of 50.23, 44.91 and 50.05 deg.

| Line | Budget | Typical | Slow | Fast |
|---|---|---|---|---|
| modulator | 1.20 | 0.548 | 0.498 | 0.616 |
| folding | 0.30 | 0.310 | 0.447 | 0.856 |
| pump | 0.40 | 1.258 | 1.353 | 1.173 |
| filter | 0.30 | 0.215 | 0.252 | 0.158 |
| divider | 0.15 | 0.004 | 0.007 | 0.002 |
| oscillator | 0.15 | 0.110 | 0.146 | 0.072 |
| reference | 0.15 | 0.106 | 0.110 | 0.109 |
| total | 1.36 (row jitter 1.50) | 1.431 | 1.541 | 1.591 |

The pump's line sets the miss at slow and the folding line the miss at fast. The pump's noise current, most of it from the offset sink that conducts all the time and from the mirrors' flicker, is referred to phase through the pump's gain at crossover. The folding line is the modulator's noise folded through the curvature of the pump's charge against phase error; with the model's charge table scaled up to the gain at crossover it folds more than it did at the in-cycle gain. A pump that keeps its charge when its output moves (design review R24, R25) is the lever for both. The oscillator's line comes from its kick run (-118.3, -115.7 and -122.0 dBc/Hz at 1 MHz at typical, slow and fast).

![tuning curves](doc/img/tuning_curves.png) ![pump curves](doc/img/pump_curves.png) ![pulsed pump curves](doc/img/pulsed_curves.png) ![settling run](doc/img/lock_transient.png) ![phase noise by source](doc/img/phase_noise_sources.png)

## 3 Drawn pump

The pump is drawn by `layout/cp.py`, a klayout.db script that `make layout` runs and that writes build/gds/cp.gds. It reads the flat device list from analog/cp.sp and the kit's standard-cell netlist, so every finger carries the schematic's net names and the schematic's finger width. Transistors are drawn as single fingers in rows, each row with two dummies at each end and a guard ring (p+ ring to vss around NMOS rows, n+ ring to vdd inside the well of PMOS rows). The kit's PCells give the rppd resistors, in 28 um segments in series, the MIM capacitors and their via stacks. Rows stand side by side in tiers, and each pin drops on Metal2 to a Metal3 track of its net in the channel above or below its tier. A Metal4 spine joins the tracks of a net, placed where its tracks overlap, or else where they need the least extension. vdd and vss are drawn 1 um wide and every other track 0.3 um. Ports are labelled on Metal3 in the top cell.

Both output mirrors sit in two rows of unit fingers, in a common-centroid order whose second row is the first one reversed. The up mirror row holds the 32 fingers of xup_fix and the 8 of its diode xt_pdiode, with xup_comp and xcal_fix at the centre. The down mirror row holds the 32 fingers of xdn_fix, the 8 of xt_ncopy, the 4 of xt_ndiode and 2 of xo1_fix, with xo0_fix and xdn_comp at the centre. The two tiers between the mirrors hold the follower, the switches with the down cascodes, the compensator's sense and diode devices, and the four gates that drive the switches. The down mirror sits below them with its drains upwards, and the up mirror above them is turned so its drains face down. The bias, the trim DAC and the rest of the logic sit below the down mirror, and the resistors and capacitors above the up mirror, with xab_cx nearest the follower.

The nets that move within a reference cycle (out, x, pu, nd, nb, vcp, vcn, ku, kd, pcal, the offset nodes, the four switch gates and the stack nodes of their drivers) keep 1 um from every other track or spine, and their tracks lie nearest the row that they serve. Fingers whose source or drain is such a net stand 0.8 um apart instead of 0.45 um. Every finger of the two mirrors and of the rows between them is contacted only over the 1 um next to its Metal2 drop, which leaves little Metal1 beside the gates. The capacitance-only extraction does not model the resistance of the uncontacted diffusion, so no figure below includes it.

![pump layout](doc/plots/cp_layout.png)

The cell measures 176.0 by 458.9 um (80,767 um2 by the lvs check of the whole run of 686ebc8). The kit's KLayout deck finds no violation, and LVS matches 171 devices and 23 ports. Capacitance-only extraction gives 3397 fF of wiring in all (development run build/r2 of the same layout). The table below gives it for the nets that move within a cycle, against the layout of 5e63dfb and the schematic's old estimate.

| Net | This layout (fF) | Layout of 5e63dfb (fF) | Schematic estimate (fF) |
|---|---|---|---|
| out | 90.6 | 77.5 | 30 |
| x | 83.0 | 67.7 | 15 |
| pu | 53.8 | 55.5 | 15 |
| nb | 79.9 | 75.1 | 15 |
| nd | 57.3 | 49.1 | 15 |
| sw_upb, st_up, sw_dn, st_dnb | 52.0, 39.6, 50.3, 42.2 | 30.6, 33.1, 26.1, 31.9 | |

Most of the wiring is the coupling of each finger's source and drain strips across its own gate and to the guard ring and substrate beneath. The switch gates are driven by gates drawn as transistors in analog/cp.sp, because a library gate drawn flat in this script slews its 30 to 60 fF in about the length of the shortest pulse (failure note "Pump: switch gates slewed through the whole pulse"). This revision adds a replica of each side's current beside the switches, which is switched onto x while that side conducts alone, so x carries no net current in any state of the switches (failure note "Pump: idle current drawn from the steering node during one-sided pulses"). Each steering gate is a NOR or NAND of the PFD phase and the output switch's own gate, so the steering switch opens only once the output switch conducts, and the output switch drivers are four times their first size (failure note "Pump: steering switch off before the output switch is on"). The replicas draw some 190 uA more from vdd.

The table below compares the pump's figures in this revision with those of the previous revision. This revision's figures come from the whole run of 686ebc8 and the previous revision's from the whole run of 5e63dfb, both on the extracted pump.

| Figure (typical, slow, fast) | This revision | Revision of 5e63dfb |
|---|---|---|
| pump_mismatch (uA) | 0.435, 0.947, 1.057 | 0.436, 0.947, 1.057 |
| pump_mismatch_mc, 20 samples at typical, cp configuration (uA) | 0.424 to 1.626 | 0.436 to 1.441 |
| pulse_mismatch, pulsed up and down slopes (uA) | 1.36, 2.31, 2.04 | 13.4, 11.5, 13.1 |
| gain near zero error (of Icp) | 1.04 to 1.16, 1.09 to 1.21, 1.02 to 1.12 | 1.17 to 1.25, 1.23 to 1.28, 1.14 to 1.22 |
| linearity, 0.1 to 1.5 ns (%) | 14.3, 17.3, 11.2 | 25.6, 27.5, 22.9 |
| largest x error during the sweep (mV) | 35.7, 24.3, 42.9 | 110 to 180 |
| x settled after a step of out (ns) | 12.7, 16.0, 12.9 | 7.5, 10.3, 5.9 |
| lock, worst of four windows (ppm) | 18.9, 7.87, 17.4 | 16.25, 14.37, 25.69 |
| largest tone beyond 2 MHz (dBc) | -43.1, -38.1, -41.8 | -41.6, -36.5, -41.7 |
| jitter estimate (ps) | 1.351, 1.375, 1.382 | 1.642, 1.559, 1.677 |

The DC mismatch does not move, because the DC sweep lets every node settle. The pulsed up and down slopes now agree within the 4 uA of the DC row, and x stays within 24 to 43 mV of out, of which 11 to 19 mV at 0.90 V is the follower's own offset. What is left of the gain near zero error and of the linearity comes from the down side near the top of the range, and the settling after a step from the kicks that the replicas and the stronger drivers give x at every pulse. The jitter fell mostly with the filter's placement (section 2). The figures of 5e63dfb for pulse_mismatch are the largest slope differences of that run's pulse bench (design review R22).

Two faults of signoff/cp.toml are caught by LVS. cp_comp_wrong_side takes the up compensator's gate from vcn, which leaves vcn and seven other nets unmatched. cp_layout_dummy_gate ties the end dummies of each row to the gate line of the row's first finger, which adds devices on the mirror gate lines that the schematic does not have.

## 4 Bench time

Each bench run takes one slot of signoff's eight. The flow runs three threads, the loop bench two, and the model bench up to four (its oscillator and block runs, the tone run, the logic's build and the channel runs), so the machine carries a load of 13 to 15 on its 8 cores through most of the spec check. The table below gives each run's wall time in minutes in `.ci/run` on a clean clone of 5752b0f, from the first to the last file of its run folder, and the loop bench's CPU time as it prints it. The mismatch column gives the span of the 20 samples' runs.

| Bench | Typical | Slow | Fast | Mismatch, 20 samples |
|---|---|---|---|---|
| cp (stiquad configuration) | 0.5 | 0.6 | 0.5 | 2.7 |
| vco | 22.1 | 24.1 | 32.5 | |
| div | 0.7 | 1.0 | 1.0 | 3.6 |
| buf | 0.2 | 0.2 | 0.2 | 0.9 |
| model | 30.1 | 30.6 | 33.4 | |
| loop | 45.1 (3001 s of CPU) | 44.9 (2973 s) | 37.6 (2775 s) | |
| logic | 18.0 | | | |
| firmware | 1.7 | | | |
| reset | under 0.1 | | | |
| flow | 27.5 | | | |
| mmd | 3.8 | 3.4 | 4.5 | |
| lockwin | 1.4 | 1.2 | 1.6 | |
| ramp | 2.1 | 1.8 | 2.1 | |
| pulse | 13.9 | 14.0 | 13.8 | |
| lpf | under 0.1 | under 0.1 | under 0.1 | |
| rampcmp | 0.2 | 0.3 | 0.2 | |
| vwatch | 0.4 | 0.4 | 0.4 | |
| cal | | 4.7 (at -40 C) | 6.3 (at 125 C) | |

Signoff starts the benches in the order of their rows, the specification's first, then the project's own, of which the pulse and cal benches' rows stand first because their runs take 15 to 30 minutes. The mismatch runs of the cp, div and buf benches hold the slots for the first 12 minutes, so the model and loop benches start after them. The loop bench runs its settling run and its ten transistor cycles side by side, and its corners take 66 to 71 minutes beside the rest (whole run of ab3e23e). The model bench's longest run is its tone run of the PFD and pump into the filter, 68 reference cycles on the extracted pump, with KLU and a 200 ps step limit. In the faults check each of the four faults gets two cores, so the filter's R1 fault runs the model bench again in two rounds, typical and slow, then fast, while the logic, bring-up and C1-plate faults run beside it.

The whole `.ci/run` on a clean clone of ab3e23e took 7695 s (spec check 5819 s, faults check 1869 s, the pump's configuration beside them) with a flow search on three cores beside it for its first 64 minutes. It ended in SIGNOFF FAIL because the logic bench passed its 30-minute time-out, now 60 minutes; every other row missed is on the pending list, and signoff/cp.toml passed. Against the whole run of 2b95b01 the cal bench's runs took half the CPU with the same figures and the flow 2374 s beside the rest. No whole run has been made of the tree with the logic bench's longer time-out and the pulse rows before the cal rows. CI did not end 8a44037 within its 7200 s (`signoff/pending`, ci_time).

The whole `.ci/run` on a clean clone of 2b95b01 ended its spec check after 5113 s in SIGNOFF ERROR, because the pulse bench passed its 30-minute time-out at typical and fast on a machine about twice as slow as that of 252daf3; the cal bench's runs, each now with a second sweep on the tables at 0.80 of the chords, took 22 to 26 minutes and the flow 43. The pulse and cal benches now have 60 minutes and the flow 90, which no whole run has tried yet. Before that, the whole `.ci/run` took 3967 s (66.1 minutes: spec check 2618 s, faults check 1280 s, 718 unit tests in 171 s) on a clean clone of 252daf3, twice the 30 minutes that CI aims at (`signoff/pending`, ci_time). That commit adds the pulse bench's lock run, two noise runs to every cp bench run, and three longer temperature runs to the logic bench. On a clean clone of faea60d it took 3778 s (spec check 2485 s, faults check 1221 s). On a clean clone of 5752b0f it took 5407 s (90.1 minutes): set-up and signoff/cp.toml about 110 s, the spec check of signoff/stiquad.toml 3699 s and its faults check 1595 s, with the unit tests (630 in 324 s) beside them. `.ci/run` on a clean clone of 1811028, which adds the bench and table changes of this revision, took 5291 s (spec check 3639 s, faults check 1554 s) and gave the same figures to the last digit. Through most of the spec check every core is busy, so its length follows the CPU that its runs need, some 30 % of it in the model bench, a fifth in the loop bench and a tenth in the vco bench; in the faults check the cores are mostly idle while the model bench's runs follow one another. In the whole run of 9be394a the faults check found cold_start failing without the fault; in this run the model bench's corners took 30.1 to 33.4 minutes beside the rest of the sign-off, past its former 30-minute time-out, and locked every channel at every corner, so its time-out is now 60 minutes, and the vco bench's, whose fast corner took 32.5 minutes against 40, 60 as well.

## 5 Registers

The logic is reached over APB in 32-bit words. The table below gives the register map.

| Offset | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 | [0] enable, [1] auto_relock, [2] recalibrate (write 1, reads 0) |
| 0x04 | CHANNEL | RW | 0x34CCC (Nint 26, X 3276) | [12:0] X, [17:13] Nint; reads the last good channel |
| 0x08 | CONFIG | RW | 0 | [1:0] pump offset, forced to 0 while cal_up is on |
| 0x0C | TIMING | RW | 4096, 2048 | [15:0] settle cycles, [31:16] start cycles |
| 0x10 | RAMP_NOMINAL | RW | 705 | [15:0] nominal ramp in reference cycles |
| 0x14 | STATUS | RO | | [3:0] state, [4] locked, [5] busy, [6] cal_fail, [10:7] fail cause, [15:11] band, [21:16] trim, [24:22] ctrim, [25] rc_valid, [27:26] loss cause, [28] channel_error |
| 0x18 | IRQ_STATUS | W1C | 0 | [0] lock, [1] loss, [2] cal_done, [3] cal_fail, [4] channel_error |
| 0x1C | IRQ_ENABLE | RW | 0 | same bits; irq is the OR of the enabled status bits |
| 0x20 | BAND_COUNT | RO | 0 | [13:0] divider edges in 4096 cycles, band the search ended on |
| 0x24 | CHORD | RO | 0 | [15:0] lo to mid, [31:16] mid to hi, edges in 16384 cycles |
| 0x28 | RAMP_COUNT | RO | 0 | [15:0] ramp in reference cycles |
| 0x80 to 0xFC | TRIM_TABLE | RO | 0 | [5:0] trim, [8] valid, one word a band |

The bring-up code writes CONFIG to 3 (12 % of Icp), the offset that the filter design, the loop bench and the jitter estimate take. A valid CHANNEL word lies in 3.200 to 3.360 GHz (Nint times 8191 plus X from 209689 to 220174, X at most 8190). Any other word sets channel_error and its interrupt, and the loop stays on the last good channel. pslverr is raised for misaligned, unmapped or read-only writes, and pready stays low on a CHANNEL write until the previous word has reached the reference domain.

The fail cause codes are listed below.

| Code | Cause |
|---|---|
| 1 | counts do not rise with band |
| 2 | no divider edge |
| 3 | gain of the wrong sign or size |
| 4 | lock point outside the force taps |
| 5 | gain out of the trim's range |
| 6 | ramp longer than twice its nominal |
| 7 | ramp outside 0.75 to 1.30 of its nominal |

Loss causes are four slips in 256 cycles (1), a 65536-cycle count off by 2 or more (2), and no lock within 65536 cycles (3).

## 6 Bring-up code

The bring-up code in `firmware/` is C99 and reaches the logic only through `stiquad_bus` (`stiquad_hal.h`), a read, a write and a delay in microseconds given as function pointers with a context. The same code therefore runs on a host against the simulation and on a processor against the APB block. Every sequence checks what it reads back and returns one of the error codes below. Polls run every 20 us and are bounded by counts taken from the sequencer's windows and the TIMING setting, never by a clock. STATUS and the count registers cross from the reference domain as plain buses, so each of them is taken once two reads in a row agree.

The sequences are called in the order of the table below. Any access that ends in pslverr or never completes returns STQ_ERR_BUS (2), and a null pointer or a setting out of its field returns STQ_ERR_ARGUMENT (1).

| Step | Function | Registers | Check | Error code |
|---|---|---|---|---|
| Start state | `stiquad_power_up` | CTRL, STATUS | enable clear, state 0 | STQ_ERR_STATE (4) |
| Settings | | TIMING, RAMP_NOMINAL, CONFIG, IRQ_ENABLE | each reads back as written | STQ_ERR_READBACK (3) |
| Channel | | CHANNEL, STATUS | word from 3.200 to 3.360 GHz before any access, then channel_error clear and CHANNEL reading the word | STQ_ERR_CHANNEL_RANGE (11), STQ_ERR_CHANNEL_REJECTED (12), STQ_ERR_READBACK |
| Enable | | IRQ_STATUS, CTRL | interrupts read 0 once cleared, CTRL reads back enable and auto_relock | STQ_ERR_READBACK |
| Band search, gain and RC | | IRQ_STATUS, STATUS | cal_done or cal_fail within the calibration bound (105 polls at the default timing), cal_fail clear | STQ_ERR_CAL_TIMEOUT (5), STQ_ERR_CAL_FAIL (6) |
| Calibration results | | STATUS, BAND_COUNT, CHORD, RAMP_COUNT, TRIM_TABLE | state 12, not busy, fail cause 0, rc_valid, band count within 1 % of 4096 N / Nint, both chords 1 to 4095, ramp 0.75 to 1.30 of nominal, table entry of the band valid and equal to the trim | STQ_ERR_CAL_RESULT (7) |
| Lock | | STATUS, IRQ_STATUS | locked within 34 polls, lock interrupt set, no loss interrupt | STQ_ERR_LOCK_TIMEOUT (8), STQ_ERR_LOSS (10), STQ_ERR_READBACK |
| Channel change | `stiquad_set_channel` | CTRL, IRQ_STATUS, then as Channel, calibration and lock | word in range before any access, loop enabled | STQ_ERR_CHANNEL_RANGE, STQ_ERR_STATE, then as above |
| Lock check | `stiquad_check_lock` | IRQ_STATUS, STATUS, CHANNEL | no loss interrupt (cleared once reported, loss cause kept), channel_error clear, cal_fail clear, state 12, locked, CHANNEL holding the last good word | STQ_ERR_LOSS, STQ_ERR_CHANNEL_REJECTED, STQ_ERR_CAL_FAIL, STQ_ERR_STATE, STQ_ERR_NOT_LOCKED (9), STQ_ERR_READBACK |
| Relock | `stiquad_relock` | CTRL, then as calibration and lock, CHANNEL | recalibrate written and read back as 0, channel unchanged | STQ_ERR_STATE, STQ_ERR_READBACK, then as above |
| Power-down | `stiquad_power_down` | CTRL, STATUS | CTRL reads 0, state 0, not locked and not busy within 16 polls | STQ_ERR_STATE |

An out-of-range channel is refused before the bus is touched, so the loop stays locked on its last good channel. A word written past the code is refused by the logic, and `stiquad_check_lock` reports it as STQ_ERR_CHANNEL_REJECTED until a good word is written.

### 6.1 Bring-up run

The bring-up run (`make firmware`, bench `firmware`) builds the logic and the loop model at its typical fit (`model/fit/typical.svh`, as the logic bench) with Verilator, wrapped in `firmware/sim/firmware_top.sv`. A C++ top drives the APB bus at 50 MHz cycle by cycle for each register access of the C code, samples pready, prdata and pslverr before each rising edge, and lets the model run between edges. Each step is judged twice, by the error code that the C code returns and by the model itself: after every step that ends in lock, the logic must be locked, the divider must give the reference's count within one edge over 8192 reference cycles, the oscillator must lie within 0.1 % of the channel, CHANNEL must hold the channel, and the logic must have calibrated exactly as often as the steps asked. A step gets at most 400000 APB cycles. The run prints `steps` and `failures`, the figure of the row bringup.

The steps and their results are listed below, from `signoff sim signoff/stiquad.toml firmware --corner typical -j 2 --out build/firmware/signoff_firmware` (8 steps, failures 0, 28 s of wall time on a built model and 45 s with the Verilator build from an empty folder).

| Step | What is done | Expected code | Reference cycles | Result |
|---|---|---|---|---|
| power_up | power-up on 3.300 GHz (Nint 26, X 3276), offset code 3 | STQ_OK | 166177 | band 19 (4160 edges), trim 34, ctrim 3, ramp 700 |
| channel_change | 3.2475 GHz (Nint 25, X 8027) | STQ_OK | 146068 | band 16 (4265 edges), trim 35 |
| channel_out_of_range | six words outside the range or their fields, and both edges of the range | STQ_ERR_CHANNEL_RANGE, no bus access | 8217 | still locked on 3.2475 GHz |
| channel_rejected | four bad words written past the code | STQ_ERR_CHANNEL_REJECTED | 8278 | still locked on 3.2475 GHz |
| channel_return | back to 3.300 GHz | STQ_OK | 158612 | band 19, trim 34 |
| loss_of_lock | every tuning curve of the model moved 40 MHz down | STQ_ERR_LOSS | 2520 | loss cause 1 (slips) at the first 20 us poll |
| relock | recalibration on 3.300 GHz | STQ_OK | 176128 | band 21 (4155 edges), trim 34 |
| power_down | enable cleared | STQ_OK | 20 | en low, not locked |

`tests/test_firmware.py` runs the error codes of every sequence on a scripted register block (`firmware/sim/error_cases.c`, under a second), and the power-up step alone on the model twice (36 s in all with the Verilator build, from an empty build folder): once as it stands, giving 0 failures, and once with `tests/faults/firmware-band-field.patch` applied to a copy, which reads the band one bit too high and must end in STQ_ERR_CAL_RESULT.

## 7 Logic flow

The logic goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with `make flow` (flow/run.sh), which the flow bench of signoff/stiquad.toml runs in CI. Synthesis reads rtl/ through read_slang and maps adders to Kogge-Stone. The work folder is build/flow/work unless the first argument or FLOW_WORK names another, the flow uses FLOW_CORES cores (3 by default), and each run starts its folder afresh.

The reference clock (refclk) is constrained at 125 MHz (8 ns), the divider output (fb) at 5 ns, which covers the top band over the lowest modulus during the band search, and the APB clock (pclk) at 20 ns. The three are asynchronous to one another. A 5 % derate (early 0.95, late 1.05) is set in flow/constraint.sdc. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a hold margin of 50 ps. The script reads four figures from the flow's reports:

| Figure | Source |
|---|---|
| setup_slack_ns | least setup and recovery slack of every path group, slow and fast (6_corner_slack.rpt, written after the final extraction) |
| hold_slack_ns | the same for hold and removal |
| route_violations | the detailed router's violations after its last iteration, which must equal the markers in 5_route_drc.rpt, plus the nets that the final antenna check flags |
| logic_power_mw | total of report_power on the routed block with its extracted wiring, typical Liberty, in lock (6_logic_power.rpt, written by flow/logic_power.tcl) |

The power figure takes the activity of lock. refclk and fb run at 125 MHz and pclk at 50 MHz, the APB and the inputs slip and ramp_hi are quiet, and every other net toggles 0.025 times a reference cycle, which is the share of the 1,772 registers that move each cycle in lock (the modulator, the edge counter with its synchroniser and the lock detector's timers). Most of the figure is the clock tree and the registers' clock pins, so it moves little with this rate (22.1 mW with no data activity and 24.6 mW at 0.1, on the clock-tree database of build/ft_flowA without wire parasitics). The power row of the loop bench does not include it.

A missing report or a line it can't read stops the script with an error. The stock `make lvs` fails as installed, so the flow stops at the final report and does not use it.

The sequencer multiplies by shift and add, one bit a reference cycle, and divides four cycles a quotient bit, because a 32 x 20 multiply in one 8 ns cycle missed setup by 4 to 6 ns at slow (failure notes "Flow: multiplier path of the sequencer at the slow corner" and "Flow: trim divider after global routing"). Each product takes about 22 cycles and a division 192, a few hundred cycles of a calibration of some 72,000.

Pin access runs once, in the detailed router, because the stock pass before global routing is skipped (flow/grt_pin_access.tcl). The timing mode of global placement and the metric reports are off as well (failure note "Flow: the flow bench is CI's longest single run"). The table below gives the steps of the flow bench's run under `signoff sim signoff/stiquad.toml flow --out build/ft_flowB`, on 3 cores while the machine carried a load of 13 to 17 on its 8 cores. The run took 2059 s (34.3 minutes) and 2131 s of CPU, against 38.7 minutes in the whole run of 686ebc8.

| Step | Figure | Wall time | CPU |
|---|---|---|---|
| synthesis | 12,017 cells, 192,155 um2, 1,772 registers | 62 s | 41 s |
| floorplan and placement | 40 % utilisation, density 0.50 | 3.2 min | 3.1 min |
| clock tree and its repair | | 17 s | 16 s |
| global route and its repair | no pin access | 55 s | 57 s |
| detailed route, pin access | 7,722 groups of abutting instances, one thread | 4.3 min | 4.6 min |
| detailed route, passes | 2,990, 728, 537, 9 and 0 violations after the five passes, 0 antenna violations | 22.7 min | 24.4 min |
| fill and final report | 228,244 um2 of cells on a 476,509 um2 core, 553,925 um of wire; setup slack 0.411 ns at slow, hold slack 0.044 ns at fast | 25 s | 23 s |
| power | 23.88 mW in lock, typical Liberty | 7 s | |

The detailed router's passes are now most of the run. In the run of build/flow_h/run6 (1488 s, timing mode on) the router ended its first pass with 2,805 violations and needed four passes, and the block had 212,265 um2 of cells and 462,686 um of wire. The longer wiring of this run may come from the placement without its timing mode, which was not rerun on its own.

The table above comes from the former placement. Cells are now padded by one site on each side, which the placer meets by raising the density to 0.56, and global routes are steered further off Metal2 and Metal3 (flow/fastroute.tcl), because pin access and the first passes took most of the run (failure note "CI: past its 120 minutes on a slower machine"). In a run of flow/run.sh on 3 cores the router's passes ended with 2,274, 205, 134 and 0 violations, and the flow took 1716 s of CPU against 3158 s for the former placement in the same kind of run. The whole run of ab3e23e gave setup slack 0.5566 ns, hold slack 0.0413 ns and no violation, the flow taking 2374 s beside the rest of the sign-off.

The image below (doc/img/logic_layout.png, made by flow/layout_png.py from that run's 6_final.odb) shows the routed block.

![routed logic](doc/img/logic_layout.png)

## 8 Layout of the repository

The tree is arranged as follows.

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, `mmd.sp` and `stiquad.sp` above them |
| `layout/` | the pump's klayout.db script and the plot of its layout |
| `benches/` | ngspice decks of the signoff benches, `loop/` for the loop bench's decks, `lib/` for co-simulation subcircuits and the decks' measurements |
| `rtl/` | SystemVerilog of the logic |
| `model/` | the real-number loop model, its typical fit and the filter design (see `model/README.md`) |
| `firmware/` | the C bring-up code and, in `sim/`, its Verilator run against the logic and the model |
| `flow/` | the logic's run through the stock OpenROAD flow |
| `crossings/` | the block benches at the crossing corners, outside sign-off |
| `scripts/` | the loop and model benches, their measurements, the plots, the datasheet table and `setup.sh` |
| `tests/` | unit tests, the logic's testbenches, `cases/` with their inputs, and `faults/` with the planted test bugs |
| `signoff/` | the two configurations, their locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and plots |

## 9 Running

The project needs ngspice 45 with XSPICE, Icarus Verilog, Verilator, Yosys, KLayout's Python module, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` for `make flow`, and `signoff`, the sign-off command installed on the machine. `scripts/setup.sh`, which every make target calls first, installs the Python packages and `patch` where they are missing. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the logic and runs the loop bench at the typical corner |
| `make bench BENCH=cp CORNER=slow` | one bench at one corner |
| `make layout` | draws the pump into build/gds/cp.gds |
| `make model CORNER=typical` | the model bench at one corner, its fit copied to `model/fit/`, then its phase-noise plot |
| `make logic` | lint, latch check, reset test and the logic bench |
| `make firmware` | the bring-up run on the Verilator build of the logic and the model |
| `make flow` | the logic through the stock OpenROAD flow (also run in CI by the flow bench) |
| `make crossings` | the block benches at the crossing corners (not in CI) |
| `make cal-crossings` | the cal bench, the logic's calibration on transistor band frequencies, at all 24 crossings of process, supply and temperature (not in CI) |
| `make crossing-model` | the model bench, plan and cold start included, at the slow-and-cold and fast-hot-low crossings (not in CI) |
| `make watch-taps` | the loop bench's settling run with the lock point at each vctrl watch tap and trim 63, at typical, slow and fast (not in CI, about 30 minutes on three cores) |
| `make cold-shift` | the model's oscillator shift toward slow and cold (`model/fit/cold_shift.svh`) from the slow fit and the slow_cold fit of `make crossing-model` |
| `make pump-in-lock CORNER=typical` | the pump's charge against lead in the settling run of the last whole run at that corner (LOOP_RUN names another loop run), beside held and swung pulse runs (not in CI) |
| `make loop-behavioural`, `loop-pfd`, `loop-pump`, `loop-frozen` | the development decks of the loop, swapped block by block, outside sign-off |
| `make test` | unit tests |
| `make check` | the test command: the pump's layout, then `signoff run` on every configuration in `signoff/`, with the unit tests beside it (their output is printed at the end) |
| `make plots` | the plots in `doc/img` from the last bench runs |

CI runs `.ci/run`, which installs `make` where it is missing and calls `make check`. The datasheet's table of characteristics is made by `scripts/datasheet_table.py` from a whole run.
