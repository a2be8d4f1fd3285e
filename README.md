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

The circuits are simulated as schematics with estimated wire loads. Nothing is drawn yet. The logic, the real-number loop model and the model bench are built. The pump's layout, the bring-up code, the logic's OpenROAD flow, the crossing runs and the datasheet are listed in `signoff/pending`, which CI prints with every row that is still missed.

The loop bench closes the loop in two runs, as the specification allows for a loop whose whole transistor run would take hours. The settling run (transistor pump, PFD, lock window, filter, ramp comparator, bias and logic, with the oscillator and divider fitted at the corner) runs 3 us from a 0.2 ns phase error at the filter's nominal gain, with pump offset code 2 (8 % of Icp), which keeps the phase error on one side. Its lock figure is the worst of the last four 64-cycle windows. Ten reference cycles of the whole transistor loop, started at the settled phase, then check each division against 16 + P and the sign of each pump correction, and give the power. With the static pump compensation the limit cycle of the first loop is gone: the settling runs end within 10.8 ppm at typical and 11.2 ppm at slow, and 22.8 ppm at fast. The ten transistor cycles ran at fast only, because the start state of the whole loop has no operating point at typical and slow with the new oscillator (section 2).

## 2 Results

The table below comes from `scripts/results_table.py` applied to the spec/values.csv of one whole `make check`, run by `.ci/run` in a clean clone of commit 094197f, on 8 cores in 3508 s of wall time. The commits after it changed no circuit. They shared code between the benches and the tests, let the loop bench accept a settling run that ends a few ps past its stop time, and set the logic's nominal ramp to 705 reference cycles. The logic bench and the ramp bench were rerun after that change with `signoff sim` (build/coord/logic and build/coord/ramp2_CORNER), and their rows give the rerun. Rows from the model bench are model figures fitted to the schematic blocks at each corner, and the jitter is an estimate. Mismatch rows give the range over their 20 samples at typical.

| Row | Unit, netlist | typical | slow | fast |
|---|---|---|---|---|
| range_low | GHz, schematic | 3.009 | 2.869 | 3.167 |
| range_high | GHz, schematic | 3.543 | 3.38 | 3.714 |
| band_overlap | %, schematic | 102.7 | 83.15 | 95.49 |
| pump_mismatch | uA, schematic | 0.4651 | 0.9833 | 1.034 |
| pump_mismatch_mc | uA, schematic | 0.4358 to 1.408 (20 samples) |  |  |
| pump_mismatch_stretch | uA, schematic | 0.4651 | 0.9833 | 1.034 |
| quadrature | deg, schematic | 0.01094 | 0.02013 | 0.008044 |
| quadrature_mc | deg, schematic | 0.09764 to 1.328 (20 samples) |  |  |
| duty | %, schematic | 1.247 | 1.106 | 1.324 |
| duty_mc | %, schematic | 1.261 to 1.383 (20 samples) |  |  |
| phase_margin | deg, model fitted to the schematic | 57.34 | 57.37 | 56.52 |
| jitter | ps, model fitted to the schematic | 1.694 | 1.595 | 2.038 |
| jitter_stretch | ps, model fitted to the schematic | 1.694 | 1.595 | 2.038 |
| fractional_spur | dBc, model fitted to the schematic | -55.35 | -56.81 | -54.91 |
| cold_start | channels, model fitted to the schematic | 0 | 0 | 0 |
| logic_bench | model at its typical fit | 0 (rerun, see below) |  |  |
| logic_cases | model at its typical fit | 12 |  |  |
| reset | logic in Icarus or Verilator | 0 |  |  |
| kvco_min | MHz/V, schematic | 51.59 | 43.41 | 50.73 |
| kvco_max | MHz/V, schematic | 94.55 | 93.94 | 88.64 |
| cport | pF, schematic | 0.3343 | 0.3103 | 0.3568 |
| mmd_moduli | schematic | 0 | 0 | 0 |
| lockwin_missed | schematic | 0 | 0 | 0 |
| pfd_hold | schematic | 0 | 0 | 0 |
| ramp_ratio | schematic | 1.006 (rerun) | 1.237 (rerun) | 0.783 (rerun) |
| lockwin_false | schematic | 0 | 0 | 0 |
| pulse_gain_low | schematic | 1.621 | 1.73 | 1.523 |
| pulse_gain_high | schematic | 1.678 | 1.819 | 1.586 |
| pulse_linearity | %, schematic | 67.1 | 80.6 | 59.16 |
| pulse_step_settle | ns, schematic | 6.787 | 9.57 | 5.474 |
| rampcmp_threshold | mV, schematic | 1.127 | 0.8677 | 1.012 |
| rampcmp_delay | ns, schematic | 20.62 | 16.76 | 17.61 |

The loop bench gives no figure at typical and slow, because the operating point of the whole transistor loop, from which its ten transistor cycles start, has no solution there with the new oscillator (failure note "Loop: no start state with the new oscillator at typical and slow"). The settling runs had finished before that, and their logs give the figures below. At the fast corner the bench ran to its end.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| band, trim, ctrim, offset code | 19, 28, 3, 2 | 28, 29, 0, 2 | 9, 36, 7, 2 |
| last four 64-cycle windows (ppm) | 10.64, 10.80, 10.41, -0.11 | 1.37, 7.07, 11.24, 8.17 | 12.33, 22.77, 4.17, 3.82 |
| largest tone beyond 2 MHz (dBc) | -35.6 at 2.93 MHz | -33.9 at 2.44 MHz | -45.0 at 4.39 MHz |
| vctrl (V) | 0.587 | 0.514 | 0.529 |
| pump node in the last 64 cycles (V) | | | 0.446 to 0.638 |
| vcp, vcn over the run (V) | | | 0.790 to 0.952, 0.288 to 0.346 |
| divisions off 16 + P, wrong corrections | | | 0 of 10, 0 of 11 |
| power (mW) | | | 59.4 |
| run | whole run, loop/typical | build/coord/loop_slow | whole run, loop/fast |

Every row that is missed or not measured stands in `signoff/pending` with its best figure. The whole run above ended in SIGNOFF FAIL for signoff/stiquad.toml, on the logic bench and its fault (both mended after it by the nominal ramp) and on loop rows that were listed only after it. The pump's configuration (signoff/cp.toml) ended in SIGNOFF OPEN, because the pump is not drawn yet.

![tuning curves](doc/img/tuning_curves.png) ![pump curves](doc/img/pump_curves.png) ![settling run](doc/img/lock_transient.png) ![phase noise by source](doc/img/phase_noise_sources.png)

## 3 Bench time

Each bench run takes one thread. The table below gives each run's wall time in minutes in the same whole run, from the first to the last file of its run folder, with 8 runs at a time. The mismatch column adds up the 20 samples.

| Bench | Typical | Slow | Fast | Mismatch, 20 samples |
|---|---|---|---|---|
| cp | 0.2 | 0.2 | 0.2 | 3.7 |
| pulse | 6.7 | 6.2 | 6.9 | |
| vco | 10.2 | 11.4 | 16.6 | |
| div | 0.4 | 0.6 | 0.5 | 8.0 |
| buf | 0.1 | 0.1 | 0.1 | 2.1 |
| mmd | 8.9 | 8.0 | 9.5 | |
| lockwin | 0.9 | 0.8 | 0.9 | |
| ramp | 0.6 | 0.6 | 0.6 | |
| rampcmp | 0.2 | 0.2 | 0.2 | |
| model | 9.9 | 10.9 | 11.0 | |
| loop | 52.6 (stopped in its start state) | 14.6 (stopped in its settling check) | 37.8 | |
| logic | 6.6 | | | |
| reset | under 0.1 | | | |

The loop bench is CI's critical path and is over the 30 minutes a corner that it aims at, so the whole run took 58 minutes against the 45 that CI must stay under. This is listed in `signoff/pending`.

## 4 Registers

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

A valid CHANNEL word lies in 3.200 to 3.360 GHz (Nint times 8191 plus X from 209689 to 220174, X at most 8190). Any other word sets channel_error and its interrupt, and the loop stays on the last good channel. pslverr is raised for misaligned, unmapped or read-only writes, and pready stays low on a CHANNEL write until the previous word has reached the reference domain.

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

## 5 Layout of the repository

The tree is arranged as follows.

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, `mmd.sp` and `stiquad.sp` above them |
| `benches/` | ngspice decks of the signoff benches, `loop/` for the loop bench's decks, `lib/` for co-simulation subcircuits |
| `rtl/` | SystemVerilog of the logic |
| `model/` | the real-number loop model, its fit and the filter design (see `model/README.md`) |
| `scripts/` | the loop and model benches, their measurements, the plots and `setup.sh` |
| `tests/` | unit tests, the logic's testbenches, and `faults/` with the planted test bugs |
| `signoff/` | the two configurations, their locked limits and the pending list |
| `doc/` | design review, failure notes and plots |

## 6 Running

The project needs ngspice 45 with XSPICE, Icarus Verilog, Verilator, Yosys, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `scripts/setup.sh`, which every make target calls first, installs the Python packages and `patch` where they are missing. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the logic and runs the loop bench at the typical corner |
| `make bench BENCH=cp CORNER=slow` | one bench at one corner |
| `make model CORNER=typical` | the model bench at one corner, then its phase-noise plot |
| `make logic` | lint, latch check, reset test and the logic bench |
| `make loop-behavioural`, `loop-pfd`, `loop-pump`, `loop-frozen` | the development decks of the loop, swapped block by block, outside sign-off |
| `make test` | unit tests |
| `make check` | the test command: unit tests, then `signoff run` on every configuration in `signoff/` |
| `make plots` | the plots in `doc/img` from the last bench runs |

CI runs `.ci/run`, which installs `make` where it is missing and calls `make check`.
