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

The loop bench closes the loop in two runs, as the specification allows for a loop whose whole transistor run would take hours. The settling run (transistor pump, PFD, lock window, filter, ramp comparator, bias and logic, with the oscillator and divider fitted at the corner) runs 3 us from a 0.2 ns phase error at the filter's nominal gain, with pump offset code 3 (12 % of Icp), which keeps the phase error on one side. Its lock figure is the worst of the last four 64-cycle windows. The model, fitted to block runs made beside it, runs the same phase step, and the two responses are compared (model_agreement, 15 to 18 % of the step's peak). Ten reference cycles of the whole transistor loop, started at the settled phase, then check each division against 16 + P and the sign of each pump correction, and give the power. Their start state is an operating point whose Newton iteration starts from a 2 ns power-up run.

The PFD's output buffers and the pump's switch drivers were resized in this revision (section 3), which took the detector gain near zero error from 1.5 to 1.8 of Icp down to 1.2 to 1.3 and the pump's linearity error from 62 to 105 % down to 23 to 27 %. The loop now locks within 16.3 ppm at typical and 14.4 ppm at slow, and misses at fast (25.7 ppm in one of its four windows). The tone row is met at typical and fast and missed at slow (-36.4 dBc). The block benches were also run once, outside CI, at the crossing corners of the specification (`make crossings`, doc/crossings.rst), and the pump's cp, ramp and pulse benches again on this revision's extracted pump, where the pulse bench still finds no operating point at slow and cold. The datasheet is doc/datasheet.rst.

The release bars were checked on the pump alone: `signoff run signoff/cp.toml --release` on the tree of 5e63dfb ended in SIGNOFF PASS (build/release/cp). The release run of signoff/stiquad.toml was not made in this revision, because it repeats the whole 77-minute run and cannot pass while the rows and parts of `signoff/pending` stand open.

## 2 Results

The table below comes from `scripts/results_table.py` applied to the spec/values.csv of one whole `make check`, run by `.ci/run` in a clean clone of commit 5e63dfb, on 8 cores in 4628 s of wall time. signoff/stiquad.toml ended in SIGNOFF OPEN (every failed row is on the pending list) and signoff/cp.toml in SIGNOFF PASS. The commits after it changed no device, deck or configuration. They changed a comment in analog/cp.sp, moved the loop bench's two model steps and their comparison into one function shared with its development entry (a replay on this run's typical folder, `scripts/loop_bench.py --agreement`, gave the same 15.55 %), added these documents, the datasheet's figures and plots and the crossing runs of the pump's benches, and rewrote reasons in `signoff/pending`. The pump rows, the pulse rows and the loop and model rows simulate the extracted pump with every other block a schematic, which signoff labels "schematic". Rows from the model bench are model figures fitted to those netlists at each corner, and the jitter is an estimate. Mismatch rows give the range over their 20 samples at typical.

| Row | Unit, netlist | typical | slow | fast |
|---|---|---|---|---|
| range_low | GHz, schematic | 3.009 | 2.869 | 3.167 |
| range_high | GHz, schematic | 3.543 | 3.38 | 3.714 |
| band_overlap | %, schematic | 100.1 | 83.15 | 96.66 |
| pump_mismatch | uA, schematic | 0.4357 | 0.9468 | 1.057 |
| pump_mismatch_mc | uA, schematic | 0.4359 to 1.441 (20 samples) |  |  |
| pump_mismatch_stretch | uA, schematic | 0.4357 | 0.9468 | 1.057 |
| quadrature | deg, schematic | 0.01094 | 0.02013 | 0.008044 |
| quadrature_mc | deg, schematic | 0.09764 to 1.328 (20 samples) |  |  |
| duty | %, schematic | 1.247 | 1.106 | 1.324 |
| duty_mc | %, schematic | 1.261 to 1.383 (20 samples) |  |  |
| phase_margin | deg, schematic | 57.49 | 57.5 | 56.7 |
| jitter | ps, schematic | 1.642 | 1.559 | 1.677 |
| jitter_stretch | ps, schematic | 1.642 | 1.559 | 1.677 |
| fractional_spur | dBc, schematic | -55.96 | -56.81 | -55.01 |
| cold_start | channels, schematic | 0 | 0 | 0 |
| lock_typical | ppm, schematic | 16.25 |  |  |
| lock | ppm, schematic | 16.25 | 14.37 | 25.69 |
| lock_point | V, schematic | 0.5869 | 0.5138 | 0.5292 |
| power | mW, schematic | 57.59 |  |  |
| model_agreement | %, schematic | 15.55 | 17.71 | 15.17 |
| logic_bench | configured | 0 |  |  |
| logic_cases | configured | 12 |  |  |
| reset | configured | 0 |  |  |
| bringup | configured | 0 |  |  |
| setup_slack | ns, configured | 0.7028 |  |  |
| hold_slack | ns, configured | 0.037 |  |  |
| route_violations | configured | 0 |  |  |
| kvco_min | MHz/V, schematic | 51.27 | 43.85 | 50.5 |
| kvco_max | MHz/V, schematic | 94.54 | 94.04 | 88.89 |
| cport | pF, schematic | 0.3343 | 0.3103 | 0.3568 |
| mmd_moduli | schematic | 0 | 0 | 0 |
| lockwin_missed | schematic | 0 | 0 | 0 |
| pfd_hold | schematic | 0 | 0 | 0 |
| ramp_ratio | schematic | 1.018 | 1.249 | 0.7936 |
| lockwin_false | schematic | 0 | 0 | 0 |
| loop_count | schematic | 0 | 0 | 0 |
| loop_correction | schematic | 0 | 0 | 0 |
| pump_node_low | V, schematic | 0.5226 | 0.4539 | 0.4478 |
| pulse_gain_low | schematic | 1.174 | 1.231 | 1.138 |
| pulse_gain_high | schematic | 1.251 | 1.276 | 1.218 |
| pulse_linearity | %, schematic | 25.57 | 27.49 | 22.91 |
| pulse_step_settle | ns, schematic | 7.501 | 10.3 | 5.924 |
| pump_node_high | V, schematic | 0.6709 | 0.5892 | 0.6457 |
| loop_tone | dBc, schematic | -41.64 | -36.45 | -41.73 |
| rampcmp_threshold | mV, schematic | 1.127 | 0.8677 | 1.012 |
| rampcmp_delay | ns, schematic | 20.62 | 16.76 | 17.61 |

The loop bench's own figures at each corner are given below, from the same run. The settling run's lock figure is the worst of its last four 64-cycle windows, the model's step response is compared with the settling run's over all its reference cycles, and the ten transistor cycles give the divisions, the corrections and the power.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| band, trim, ctrim, offset code | 19, 28, 3, 3 | 28, 29, 0, 3 | 9, 36, 7, 3 |
| last four 64-cycle windows (ppm) | 13.68, 4.48, 16.25, -0.94 | 14.37, 4.64, 4.87, 2.61 | 12.18, 25.69, -0.86, 1.56 |
| largest tone beyond 2 MHz (dBc) | -41.6 at 3.91 MHz | -36.5 at 2.93 MHz | -41.7 at 3.42 MHz |
| vctrl (V) | 0.5869 | 0.5138 | 0.5292 |
| pump node in the last 64 cycles (V) | 0.523 to 0.671 | 0.454 to 0.589 | 0.448 to 0.646 |
| model against transistors, largest difference (% of peak) | 15.55 | 17.71 | 15.17 |
| model and settling run CPU for the same 3 us (s) | 4.0 and 1117 | 2.8 and 1087 | 3.2 and 1309 |
| divisions off 16 + P, wrong corrections | 0 of 10, 0 of 11 | 0 of 10, 0 of 11 | 0 of 10, 0 of 11 |
| power (mW) | 57.59 | 58.06 | 59.39 |

lock_typical is met by the all-transistor loop at typical, and lock is met at typical and slow and missed at fast, where the second of the four windows reaches 25.7 ppm. The loop model, run from the same phase step, shows a settling tail of 4 to 9 ppm at fast and no swing from window to window, so the swing of the transistor run comes from the pump, whose gain falls 5 to 8 % from small to large errors and folds the modulator's noise down to the window rate. loop_tone is met at typical and fast and missed at slow. These rows and every other miss stand in `signoff/pending` with their best figures.

![tuning curves](doc/img/tuning_curves.png) ![pump curves](doc/img/pump_curves.png) ![settling run](doc/img/lock_transient.png) ![phase noise by source](doc/img/phase_noise_sources.png)

## 3 Drawn pump

The pump is drawn by `layout/cp.py`, a klayout.db script that `make layout` runs and that writes build/gds/cp.gds. It reads the flat device list from analog/cp.sp and the kit's standard-cell netlist, so every finger carries the schematic's net names and the schematic's finger width. Transistors are drawn as single fingers in rows, each row with two dummies at each end and a guard ring (p+ ring to vss around NMOS rows, n+ ring to vdd inside the well of PMOS rows). The kit's PCells give the rppd resistors, in 28 um segments in series, the MIM capacitors and their via stacks. Rows stand side by side in tiers, and each pin drops on Metal2 to a Metal3 track of its net in the channel above or below its tier. A Metal4 spine joins the tracks of a net, placed where its tracks overlap, or else where they need the least extension. vdd and vss are drawn 1 um wide and every other track 0.3 um. Ports are labelled on Metal3 in the top cell.

Both output mirrors sit in two rows of unit fingers, in a common-centroid order whose second row is the first one reversed. The up mirror row holds the 32 fingers of xup_fix and the 8 of its diode xt_pdiode, with xup_comp and xcal_fix at the centre. The down mirror row holds the 32 fingers of xdn_fix, the 8 of xt_ncopy, the 4 of xt_ndiode and 2 of xo1_fix, with xo0_fix and xdn_comp at the centre. The two tiers between the mirrors hold the follower, the switches with the down cascodes, the compensator's sense and diode devices, and the four gates that drive the switches. The down mirror sits below them with its drains upwards, and the up mirror above them is turned so its drains face down. The bias, the trim DAC and the rest of the logic sit below the down mirror, and the resistors and capacitors above the up mirror, with xab_cx nearest the follower.

The nets that move within a reference cycle (out, x, pu, nd, nb, vcp, vcn, ku, kd, pcal, the offset nodes, the four switch gates and the stack nodes of their drivers) keep 1 um from every other track or spine, and their tracks lie nearest the row that they serve. Fingers whose source or drain is such a net stand 0.8 um apart instead of 0.45 um. Every finger of the two mirrors and of the rows between them is contacted only over the 1 um next to its Metal2 drop, which leaves little Metal1 beside the gates. The capacitance-only extraction does not model the resistance of the uncontacted diffusion, so no figure below includes it.

![pump layout](doc/plots/cp_layout.png)

The cell measures 156.1 by 434.7 um (67,871 um2 by the lvs check). The kit's KLayout deck finds no violation, and LVS matches 160 devices and 23 ports. Capacitance-only extraction gives 2971 fF of wiring in all. The table below gives it for the nets that move within a cycle, against the first drawn version and the schematic's old estimate.

| Net | This layout (fF) | First layout (fF) | Schematic estimate (fF) |
|---|---|---|---|
| out | 77.5 | 115 | 30 |
| x | 67.7 | 158 | 15 |
| pu | 55.5 | 130 | 15 |
| nb | 75.1 | 115 | 15 |
| nd | 49.1 | 48 | 15 |
| sw_upb, st_up, sw_dn, st_dnb | 30.6, 33.1, 26.1, 31.9 | 44, 61, 51, 48 | |

Most of what is left is the coupling of each finger's source and drain strips across its own gate and to the guard ring and substrate beneath. The switch gates are driven by gates drawn as transistors in analog/cp.sp, because a library gate drawn flat in this script slews its 30 to 60 fF in about the length of the shortest pulse (failure note "Pump: switch gates slewed through the whole pulse").

The table below compares the pump's figures in this revision with those of the first layout, which also had the previous PFD buffers and library switch gates, and with the schematic pump before it was drawn. This revision's figures come from the whole run of 5e63dfb, the first layout's from the whole run of c62bb76, and the schematic's from the whole run of 094197f, except its lock and tone, which come from settling runs at offset code 3 (build/loop/st/CORNER_off3).

| Figure (typical, slow, fast) | This revision | First layout, previous PFD buffers and switch gates | Schematic pump |
|---|---|---|---|
| pump_mismatch (uA) | 0.436, 0.947, 1.057 | 0.436, 0.947, 1.057 | 0.465, 0.983, 1.034 |
| pump_mismatch_mc, 20 samples at typical (uA) | 0.436 to 1.441 | 0.460 to 1.548 | 0.436 to 1.408 |
| gain near zero error (of Icp) | 1.17 to 1.25, 1.23 to 1.28, 1.14 to 1.22 | 0.84 to 1.06, 0.53 to 0.97, 1.25 to 1.53 | 1.62 to 1.68, 1.73 to 1.82, 1.52 to 1.59 |
| linearity, 0.1 to 1.5 ns (%) | 25.6, 27.5, 22.9 | 62, 71, 105 | 67, 81, 59 |
| x settled after a step of out (ns) | 7.5, 10.3, 5.9 | 12.7, 13.3, 5.8 | 6.8, 9.6, 5.5 |
| lock, worst of four windows (ppm) | 16.25, 14.37, 25.69 | 14.30, 31.24, 8.67 | 17.67, 22.47, 17.89 |
| largest tone beyond 2 MHz (dBc) | -41.6, -36.5, -41.7 | -39.6, -33.2, -38.3 | -44.3, -32.0, -43.2 |
| jitter estimate (ps) | 1.642, 1.559, 1.677 | 1.644, 1.564, 1.681 | 1.694, 1.595, 2.038 |

The DC mismatch hardly moves, because the DC sweep lets every node settle. The pulse figures and the loop's follow the PFD's buffers and the switch gates more than the wiring (section 1). What is left is the follower node x, which moves by 110 to 180 mV while one side conducts alone for 0.5 to 1.5 ns, so the pump gives 5 to 8 % less charge at large errors than near zero.

Two faults of signoff/cp.toml are caught by LVS. cp_comp_wrong_side takes the up compensator's gate from vcn, which leaves vcn and seven other nets unmatched. cp_layout_dummy_gate ties the end dummies of each row to the gate line of the row's first finger, which adds devices on the mirror gate lines that the schematic does not have.

## 4 Bench time

Each bench run takes one thread, except the flow, which takes three. The table below gives each run's wall time in minutes in the same whole run, from the first to the last file of its run folder, with 8 runs at a time. The mismatch column adds up the 20 samples.

| Bench | Typical | Slow | Fast | Mismatch, 20 samples |
|---|---|---|---|---|
| cp (stiquad configuration) | 0.3 | 0.3 | 0.3 | 6.4 |
| cp (cp configuration, with DRC, LVS and extraction) | 0.4 | 0.6 | 0.3 | 6.8 |
| pulse | 12.3 | 11.2 | 12.6 | |
| vco | 11.0 | 10.7 | 16.3 | |
| div | 0.4 | 0.6 | 0.4 | 9.1 |
| buf | 0.1 | 0.1 | 0.1 | 2.3 |
| mmd | 10.7 | 10.9 | 10.9 | |
| lockwin | 1.1 | 1.1 | 1.2 | |
| ramp | 1.4 | 1.3 | 1.3 | |
| rampcmp | 0.2 | 0.2 | 0.2 | |
| model | 10.1 | 12.2 | 13.3 | |
| loop | 43.1 | 41.2 | 46.1 | |
| logic | 8.6 | | | |
| firmware | 1.1 | | | |
| reset | under 0.1 | | | |
| flow | 31.0 | | | |

The loop bench is CI's critical path. Its CPU time was 2411, 2301 and 2610 s at typical, slow and fast, of which the settling run took 1097 to 1319 s, the start state 267 to 459 s and the ten transistor cycles 535 to 641 s, while the block runs for the model's step (117 to 138 s) ran beside the settling run. The faults check then reran the model bench at three corners under the filter fault and the logic and bring-up benches under theirs, which took 949 s. The whole run took 77 minutes against the 30 that CI aims at. This is listed in `signoff/pending`.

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
| 0x20 | BAND_COUNT | RO | 0 | [13:0] divider edges in 4096 cycles, chosen band |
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

The reference clock (refclk) is constrained at 125 MHz (8 ns), the divider output (fb) at 5 ns, which covers the top band over the lowest modulus during the band search, and the APB clock (pclk) at 20 ns. The three are asynchronous to one another. A 5 % derate (early 0.95, late 1.05) is set in flow/constraint.sdc. The flow repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a hold margin of 50 ps. The script reads three figures from the flow's reports:

| Figure | Source |
|---|---|
| setup_slack_ns | least setup and recovery slack of every path group, slow and fast (6_corner_slack.rpt, written after the final extraction) |
| hold_slack_ns | the same for hold and removal |
| route_violations | the detailed router's violations after its last iteration, which must equal the markers in 5_route_drc.rpt, plus the nets that the final antenna check flags |

A missing report or a line it can't read stops the script with an error. The stock `make lvs` fails as installed, so the flow stops at the final report and does not use it.

The sequencer multiplies by shift and add, one bit a reference cycle, and divides four cycles a quotient bit, because a 32 x 20 multiply in one 8 ns cycle missed setup by 4 to 6 ns at slow (failure notes "Flow: multiplier path of the sequencer at the slow corner" and "Flow: trim divider after global routing"). Each product takes about 22 cycles and a division 192, a few hundred cycles of a calibration of some 72,000. The table below gives the steps of one run of the script on 3 cores (`FLOW_CORES=3 flow/run.sh build/flow_h/run6`, 1488 s), whose figures the flow bench repeated under `signoff sim` (1264 s).

| Step | Figure | Time |
|---|---|---|
| synthesis | 12,017 cells, 192,155 um2, 1,772 registers | 40 s |
| floorplan and placement | 40 % utilisation, density 0.50 | 2.2 min |
| clock tree and its repair | | 35 s |
| global route | | 3.2 min |
| detailed route | 2,805 violations after the first pass, 0 after the fourth, 0 antenna violations | 16.6 min |
| final report | 12,386 cells, 212,265 um2 on a 476,509 um2 core, 462,686 um of wire; setup slack 0.703 ns at slow, hold slack 0.037 ns at fast | 50 s |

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
| `make loop-behavioural`, `loop-pfd`, `loop-pump`, `loop-frozen` | the development decks of the loop, swapped block by block, outside sign-off |
| `make test` | unit tests |
| `make check` | the test command: unit tests, the pump's layout, then `signoff run` on every configuration in `signoff/` |
| `make plots` | the plots in `doc/img` from the last bench runs |

CI runs `.ci/run`, which installs `make` where it is missing and calls `make check`. The datasheet's table of characteristics is made by `scripts/datasheet_table.py` from a whole run.
