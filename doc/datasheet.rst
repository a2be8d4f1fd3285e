.. ----------------------------------------------------------------------------
.. datasheet.rst  stiquad synthesizer datasheet
.. ----------------------------------------------------------------------------

=====================================================
stiquad fractional-N clock synthesizer, IHP SG13G2
=====================================================

1 Description
=============

stiquad is a fractional-N clock synthesizer IP on IHP SG13G2 that clocks a
four-way time-interleaved ADC. An npn13G2 LC oscillator runs at 3.20 to
3.36 GHz, and a CML divide-by-two turns it into four phases at 1.60 to
1.68 GHz, so the four ADC slices sample at 6.4 to 6.72 GS/s. Each phase
drives a 150 fF ADC clock load. The loop locks the oscillator to a 125 MHz
reference through a multi-modulus divider whose modulus is set by a 13-bit
HK-MASH 1-1-1 modulator, with a loop bandwidth of 2 MHz. The pump and all
CMOS run from 1.2 V (vdd) and the HBT blocks from 2.5 V (vcc), each within
5 %, over -40 to 125 C.

The charge pump is current-compensated. On each side a sense device on the
pump output feeds a compensator mirror, which adds charging current as the up
mirror leaves saturation near the top of the control range, and discharging
current as the down mirror does near the bottom. The compensation is static,
with no amplifier loop, so it follows the operating point and not the
per-cycle steps of the pump output. Up and down currents therefore stay
within 4 uA of each other from 0.30 to 0.90 V at every trim and corner
(section 3.2).

Calibration logic on the reference clock brings the loop up after a single
register write. It searches the oscillator band, measures the oscillator gain
and the filter's RC product, trims the pump current and the filter
capacitance, closes the loop and watches lock.

Every circuit is a schematic simulated with junction areas and estimated wire
loads. No block is drawn yet, so no figure in this datasheet comes from an
extracted netlist. Unless another run is named, figures come from the whole
run of commit 094197f, a ``signoff run`` of both configurations in a clean
clone. Section 9 lists every row and part that is not met.

2 Block diagram
===============

The IP consists of the analog top level ``stiquad`` and the synthesizable
logic ``stiquad_logic``, which runs on the reference clock and is reached over
APB.

::

     ref 125 MHz ──► PFD ──up/dn──► CP ──► LPF ──vctrl──► VCO ══► QDIV ══► CLKBUF x2 ══► I+ Q+ I- Q-  (150 fF each)
                    ▲ fb  ▲ hold │             │           ║
                    │     │      └─► LOCKWIN   └─► RAMPCMP ╚══► DIV23 CML ─► CML2CMOS ─► DIV23 TSPC x3 ─► RETIME ─┐
                    └─────┼───────────────────────────────────────────────────────────────────────────────────────┘
     logic: APB registers, sequencer, band search, gain and RC measurement, trims, lock and loss, HK-MASH
            ──► en, band, trim, offset, cal_up, frc, frc_sel, ctrim, pfd_hold, p[3:0]   ◄── fb, slip, ramp_hi

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Block
     - Supply
     - Function
   * - bias
     - vdd
     - Beta-multiplier with start-up, 20 uA references, and the force taps
       vfrc_lo, vfrc_mid and vfrc_hi at 3/8, 1/2 and 5/8 of vdd from one rppd
       ladder.
   * - pfd
     - vdd
     - TSPC phase-frequency detector. Its hold input keeps both flops in
       reset.
   * - lockwin
     - vdd
     - Raises slip when up or dn is still high about 2 ns after its own
       rising edge.
   * - cp
     - vdd
     - Compensated pump. Icp is vfrc_mid over an rppd resistor Rref matched
       to the filter's R1, so Icp times R1 holds over corners. It also holds
       the 6-bit current trim, the offset sink, the cal_up source and the
       switches that force the filter to a tap.
   * - lpf
     - none
     - Third-order passive filter (C1 R1 C2 and R2 C3) in rppd and cap_cmim,
       with a 3-bit capacitor trim. C3 includes the oscillator's control
       port.
   * - rampcmp
     - vdd
     - Raises ramp_hi when vctrl is above vfrc_hi.
   * - vco
     - vcc, vdd
     - Cross-coupled npn13G2 LC oscillator with a pi-model coil, PMOS
       varactors on vctrl and a 5-bit cap_cmim bank (32 bands).
   * - qdiv
     - vcc
     - CML quadrature divide-by-two, two HBT latches.
   * - clkbuf
     - vcc
     - Emitter-follower CML buffers, one for I and one for Q, each output
       loaded by 150 fF.
   * - mmd
     - vcc, vdd
     - Four 2/3 cells (the first in HBT CML, the rest TSPC) with a CML to
       CMOS converter and a retiming flop. It divides by 16 + P.
   * - logic
     - vdd
     - APB registers, sequencer, band search, gain and RC measurement, lock
       detection and the modulator.

3 Operation
===========

3.1 Frequency plan
------------------

The output frequency is set by the channel word (Nint, X) as shown below.

::

    f_osc = 125 MHz x (Nint + X / 8191)
    f_out = f_osc / 2

The plan that the specification sets is given in the table below.

=============================  ==============================================================
Quantity                       Value
=============================  ==============================================================
Reference                      125 MHz, 1.2 V CMOS
Oscillator                     3.20 to 3.36 GHz
Outputs                        four phases, 1.60 to 1.68 GHz, 150 fF each
Total ratio N                  25.6 to 26.88 (Nint 25 or 26, X from 0 to 8190)
Modulator                      HK-MASH 1-1-1, 13 bit, modulus 8191, output -3 to +4
Divider modulus                16 + P, 22 to 30 in lock
Resolution                     15.26 kHz
Loop bandwidth                 2.0 MHz, the open-loop unity-gain frequency at nominal gain
Channel grid (verification)    3.200 to 3.360 GHz in 5 MHz steps, plus 3.2475 and 3.2525 GHz
=============================  ==============================================================

The modulator runs on the falling edge of the reference. The divider word
P = Nint - 16 + m is captured on the falling edge of the divider output,
because the first 2/3 cell reads p0 up to 0.35 ns after the output rises and
a change on the rising edge would race it. During acquisition a captured word
can be incoherent, which disturbs one division only. P is clipped to 0 to 15,
which four cells still divide.

3.2 Phase detector, pump and filter
-----------------------------------

The PFD drives the pump through its up, upb, dn and dnb outputs. The pump
current is (32 + trim)/64 of the reference current, so trim code 32 is the
nominal 100 uA of the design. Because the reference is vfrc_mid over Rref,
Icp moves with the rppd corner, and Icp times R1 holds. The currents measured
by the cp bench in the whole run of 094197f are given below, with the largest
up/down mismatch over 0.30 to 0.90 V at each trim (schematic, no mismatch).

=====  ==================  ==================  ==================
Trim   Typical             Slow                Fast
=====  ==================  ==================  ==================
0      48.9 uA, 1.30 uA    42.6 uA, 0.98 uA    58.3 uA, 1.85 uA
32     95.8 uA, 0.47 uA    81.6 uA, 0.98 uA    114.7 uA, 1.03 uA
63     142.5 uA, 1.54 uA   120.4 uA, 3.76 uA   171.4 uA, 1.63 uA
=====  ==================  ==================  ==================

The offset sink draws 4 % of the trimmed Icp for each code of CONFIG. It
holds the phase error on one side of zero, so the residual mismatch folds
little modulator noise into the band. The logic turns it off while cal_up is
on. The loop bench runs with code 2 (8 % of Icp) and the model bench with
code 3 (12 %), and the code to be written at start-up is not chosen yet. cal_up sources Icp/64 into the filter while the force is released, and
serves only the RC measurement. While frc is high, both mirrors are parked
and the filter is held at the tap that frc_sel selects (0 vfrc_lo,
1 vfrc_mid, 2 or 3 vfrc_hi).

The filter's element values in the schematic are listed below. The trim
segments add 0.055, 0.11 and 0.22 of the nominal capacitance to each of C1,
C2 and C3, so code k gives 0.835 + 0.055 k of nominal and code 3 is nominal.
ctrim must only change with the loop open, because switching a segment dumps
its charge onto the filter.

=======  ==============================================
Element  Value (schematic)
=======  ==============================================
R1       48.9 kohm
C1       30.75 pF fixed, 2.03 to 14.18 pF in segments
R2       19.0 kohm
C2       0.454 pF fixed, 29.9 to 210 fF in segments
C3       41.8 fF fixed, 2.8 to 19.3 fF in segments
=======  ==============================================

The oscillator's control port, 0.22 to 0.26 pF on the 3.30 GHz channel
(section 3.3), adds to C3.

3.3 Oscillator and outputs
--------------------------

The oscillator tunes in 32 bands, band 31 at the top of the range, and by
vctrl within a band. Frequency rises with vctrl. Five PMOS varactors a side,
each with its well on its own tap of a vdd ladder, spread the gain over the
control range. The isolation followers drive the quadrature divider and the
first divider cell. The quadrature divider drives two clock buffers, whose
outputs are the in-phase pair (iplus, iminus) and the quadrature pair
(qplus, qminus).

The band, gain and port capacitance that the loop bench found at the
3.30 GHz channel are given below (loop bench logs, whole run of 094197f at
typical and fast, build/coord/loop_slow at slow).

======================================  =======  =======  =======
Figure at 3.30 GHz                      Typical  Slow     Fast
======================================  =======  =======  =======
Band                                    19       28       9
Band step (MHz)                         15.68    15.12    15.80
Local gain at the preset vctrl (MHz/V)  84.6     83.8     75.5
Control-port capacitance (pF)           0.228    0.223    0.259
======================================  =======  =======  =======

4 Pins
======

The ports of the analog top level ``stiquad`` are listed below in netlist
order. Every control input is 1.2 V CMOS and is driven by the logic port of
the same name.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Pin
     - Direction
     - Domain
     - Function
   * - ref
     - in
     - vdd CMOS
     - 125 MHz reference, driven by a kit buffer
   * - en
     - in
     - vdd CMOS
     - bias, oscillator, dividers and ramp comparator on
   * - band4 to band0
     - in
     - vdd CMOS
     - oscillator band, 31 at the top of the range
   * - trim5 to trim0
     - in
     - vdd CMOS
     - pump current, (32 + trim)/64 of the reference current
   * - offset1, offset0
     - in
     - vdd CMOS
     - pump offset sink, 4 % of Icp a code
   * - cal_up
     - in
     - vdd CMOS
     - pump sources Icp/64 into the filter while frc is low
   * - frc
     - in
     - vdd CMOS
     - pump mirrors parked and the filter forced to the selected tap
   * - frc_sel1, frc_sel0
     - in
     - vdd CMOS
     - force tap, 0 vfrc_lo, 1 vfrc_mid, 2 or 3 vfrc_hi
   * - ctrim2 to ctrim0
     - in
     - vdd CMOS
     - filter capacitor trim, code 3 nominal
   * - pfd_hold
     - in
     - vdd CMOS
     - PFD held in reset, no up or dn pulse
   * - p3 to p0
     - in
     - vdd CMOS
     - divider modulus 16 + P
   * - fb
     - out
     - vdd CMOS
     - divider output, about 125 MHz in lock
   * - slip
     - out
     - vdd CMOS
     - lock window flag, moves on the falling edge of ref
   * - ramp_hi
     - out
     - vdd CMOS
     - vctrl above vfrc_hi
   * - iplus, iminus
     - out
     - vcc CML
     - in-phase output pair, 1.60 to 1.68 GHz, 150 fF load on each
   * - qplus, qminus
     - out
     - vcc CML
     - quadrature output pair, 1.60 to 1.68 GHz, 150 fF load on each
   * - vcc
     - supply
     - 2.5 V
     - HBT blocks
   * - vdd
     - supply
     - 1.2 V
     - pump, CMOS blocks and logic
   * - vss
     - supply
     - ground
     - common ground

The logic adds the ports below. Its analog-side ports (en, band[4:0],
trim[5:0], offset[1:0], cal_up, frc, frc_sel[1:0], ctrim[2:0], pfd_hold,
p[3:0], fb, slip and ramp_hi) connect to the pins above.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 54

   * - Port
     - Direction
     - Domain
     - Function
   * - refclk
     - in
     - reference
     - the 125 MHz reference, the same net as ref
   * - pclk
     - in
     - APB
     - register clock
   * - presetn
     - in
     - APB
     - asynchronous reset, active low, for both domains
   * - psel, penable, pwrite
     - in
     - APB
     - transfer control
   * - paddr[7:0]
     - in
     - APB
     - byte address of a 32-bit word
   * - pwdata[31:0]
     - in
     - APB
     - write data
   * - prdata[31:0]
     - out
     - APB
     - read data
   * - pready
     - out
     - APB
     - low on a CHANNEL write while the previous word is still pending
   * - pslverr
     - out
     - APB
     - misaligned, unmapped or read-only access
   * - irq
     - out
     - APB
     - OR of the enabled bits of IRQ_STATUS

After reset the logic holds en low, band 16, trim 32, ctrim 3, P 10 and the
modulator off, with the filter forced to vfrc_mid and the PFD held.

5 Registers
===========

5.1 Register map
----------------

The logic is reached over APB in 32-bit words. The register map is given
below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 12 52

   * - Offset
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CTRL
     - RW
     - 0
     - [0] enable, [1] auto_relock, [2] recalibrate (write 1, reads 0)
   * - 0x04
     - CHANNEL
     - RW
     - 0x34CCC
     - [12:0] X, [17:13] Nint. Reads the last accepted word.
   * - 0x08
     - CONFIG
     - RW
     - 0
     - [1:0] pump offset code, forced to 0 while cal_up is on
   * - 0x0C
     - TIMING
     - RW
     - 0x08001000
     - [15:0] settle cycles (4096), [31:16] start cycles (2048)
   * - 0x10
     - RAMP_NOMINAL
     - RW
     - 705
     - [15:0] nominal RC ramp in reference cycles
   * - 0x14
     - STATUS
     - RO
     - 0xE08000
     - see section 5.2
   * - 0x18
     - IRQ_STATUS
     - W1C
     - 0
     - [0] lock, [1] loss, [2] cal_done, [3] cal_fail, [4] channel_error
   * - 0x1C
     - IRQ_ENABLE
     - RW
     - 0
     - same bits as IRQ_STATUS
   * - 0x20
     - BAND_COUNT
     - RO
     - 0
     - [13:0] divider edges in 4096 reference cycles in the chosen band
   * - 0x24
     - CHORD
     - RO
     - 0
     - [15:0] vfrc_lo to vfrc_mid, [31:16] vfrc_mid to vfrc_hi, divider
       edges in 16384 reference cycles
   * - 0x28
     - RAMP_COUNT
     - RO
     - 0
     - [15:0] RC ramp in reference cycles
   * - 0x80 to 0xFC
     - TRIM_TABLE
     - RO
     - 0
     - one word a band at 0x80 + 4 band, [5:0] trim, [8] valid

The reset CHANNEL word is Nint 26 and X 3276 (3.30 GHz). A CHANNEL word is
accepted when X is at most 8190 and Nint times 8191 plus X lies from 209689
to 220174 (3.200 to 3.360 GHz). An accepted word clears channel_error and is
passed to the reference domain. Any other word sets channel_error and its
interrupt, and the loop stays on the last accepted channel. A second CHANNEL
write is stretched (pready low) until the reference domain has taken the
previous word.

pslverr is raised for a misaligned address, an address from 0x2C to 0x7C, and
a write to a read-only register. STATUS, BAND_COUNT, CHORD and RAMP_COUNT pass
a two-flop synchronizer into the APB domain. The trim table is read without
one, because an entry changes only at the end of a gain measurement. An
interrupt event sets its IRQ_STATUS bit whether or not it is enabled, and a
write of 1 clears it.

5.2 STATUS
----------

The fields of STATUS are given below. After reset it reads band 16, trim 32
and ctrim 3 (0xE08000).

========  ==============  ==========================================
Bits      Field           Meaning
========  ==============  ==========================================
[3:0]     state           sequencer state, table below
[4]       locked          lock detected
[5]       busy            calibration in progress (states 1 to 11)
[6]       cal_fail        calibration failed, loop left open
[10:7]    fail_cause      cause of the last cal_fail, table below
[15:11]   band            oscillator band in use
[21:16]   trim            pump trim in use
[24:22]   ctrim           filter trim in use
[25]      rc_valid        the RC ramp has been measured
[27:26]   loss_cause      cause of the last loss of lock, table below
[28]      channel_error   the last CHANNEL write was refused
========  ==============  ==========================================

The state codes are listed below.

====  ===========  ====  ===========
Code  State        Code  State
====  ===========  ====  ===========
0     OFF          7     KVCO_CALC
1     START        8     RC_SETTLE
2     BAND_SETTLE  9     RC_RAMP
3     BAND_COUNT   10    RC_PICK
4     BAND_PICK    11    PRESET
5     TAP_SETTLE   12    CLOSED
6     TAP_COUNT    13    FAIL
====  ===========  ====  ===========

The fail causes are listed below.

====  ====================================================
Code  Cause
====  ====================================================
1     counts do not rise with band
2     no divider edge within 64 cycles after a tap settles
3     gain chord zero, negative or above 4095 edges
4     channel outside the frequencies of the force taps
5     gain outside the trim's range
6     ramp longer than twice its nominal
7     ramp outside 0.75 to 1.30 of its nominal
====  ====================================================

The loss causes are listed below.

====  ==================================================================
Code  Cause
====  ==================================================================
1     four slips within 256 reference cycles
2     divider edges in a 65536-cycle window off 65536 by 2 or more
3     no lock within 65536 cycles of closing the loop
====  ==================================================================

6 Calibration and lock
======================

6.1 Sequence
------------

Writing CTRL.enable starts the sequence below. Every step counts reference
cycles, and the lengths are the logic's own (TIMING and RAMP_NOMINAL at their
reset values). Until the loop is closed the PFD is held, the modulator is
off and the divider runs at Nint.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - State
     - Action
     - Length (reference cycles)
   * - START
     - en is raised, and the bias, oscillator and dividers start with the
       filter forced to vfrc_mid.
     - start cycles (2048)
   * - BAND_SETTLE, BAND_COUNT, BAND_PICK
     - Band search from band 0 upward at vfrc_mid, trim 32.
     - 64 + 4096 + 1 a band
   * - TAP_SETTLE, TAP_COUNT
     - The filter is forced to vfrc_lo, vfrc_mid and vfrc_hi in turn. Each
       count starts on a divider edge.
     - settle cycles (4096) + the wait for an edge + 16384, three times
   * - KVCO_CALC
     - Gain at the expected lock voltage, pump trim, trim table entry.
     - about 60
   * - RC_SETTLE, RC_RAMP, RC_PICK
     - RC ramp from vfrc_lo with cal_up and ctrim 3, then the nearest
       ctrim code. Skipped once rc_valid is set.
     - settle cycles + the ramp (about 705) + 9
   * - PRESET
     - Trim and ctrim are applied with the filter at vfrc_mid.
     - settle cycles
   * - CLOSED
     - The force is released, the PFD and the modulator start, and
       cal_done is raised. Lock detection runs.
     - until the next event

6.2 Band search
---------------

For each band from 0 upward the logic waits 64 cycles and counts divider
edges over 4096 cycles. It compares Nint x 8191 x count with the channel word
x 4096, which is the oscillator frequency against the channel at vfrc_mid.
The search stops at the first band at or above the channel, and takes the
band below instead when that one lies nearer. Band 31 is taken when no band
reaches the channel. A count that does not rise with band raises cal_fail
(cause 1). The chosen band's count is kept in BAND_COUNT.

6.3 Gain measurement and pump trim
----------------------------------

The filter is forced to each of the three taps in turn (3/8, 1/2 and 5/8 of
vdd). After the settle time the logic waits for a divider edge (cause 2 if
none comes within 64 cycles) and counts edges over 16384 cycles, so that one
count is under 2 % of a chord. The two chords are kept in CHORD. A chord that
is zero, negative or above 4095 raises cause 3, and a channel outside the
lo and hi tap frequencies raises cause 4.

The gain is taken at the channel's expected lock voltage, from the parabola
through the three counts, so a curved tuning law does not bias the trim. The
trim is set so that Icp times the local gain is 100 uA times 80 MHz/V, the
filter's nominal product. Because the taps and the pump reference both
follow vdd, the result is ratiometric. A gain that asks for 32 + trim outside
39 to 93 raises cause 5. These quotients cover 60 to 120 MHz/V with vdd
anywhere within 5 %, plus the 3 % that two counts can read. The trim is
written to the band's TRIM_TABLE entry.

6.4 RC ramp and filter trim
---------------------------

The filter is forced to vfrc_lo at ctrim 3 for the settle time. The force is
then released with cal_up on, the offset sink off and the PFD held, and the
logic counts cycles until ramp_hi rises at vfrc_hi. The count is kept in
RAMP_COUNT. A ramp that has not ended after twice RAMP_NOMINAL raises cause 6,
and one outside 0.75 to 1.30 of RAMP_NOMINAL raises cause 7. The ctrim code k
chosen is the one for which the count times 0.835 + 0.055 k lies nearest
RAMP_NOMINAL, which centres the filter's RC product.

RAMP_NOMINAL resets to 705. The ramp bench on transistors takes 709.2 cycles
at typical, 872.0 at slow and 551.9 at fast, which is 1.006, 1.237 and 0.783
of that nominal (ramp bench, schematic, signoff sim runs build/coord/ramp2_typical,
ramp2_slow and ramp2_fast after the whole run).

6.5 Lock and loss
-----------------

Lock detection runs only in CLOSED. Lock is declared after 256 consecutive
reference cycles with no slip, and raises the lock interrupt. While locked,
the logic declares loss on four slips within 256 cycles (cause 1), or when
the divider edges in a 65536-cycle window differ from 65536 by 2 or more
(cause 2). Before lock, loss is declared every 65536 cycles without lock
(cause 3). Loss clears locked and raises the loss interrupt.

With CTRL.auto_relock set, a loss starts the band search and gain
measurement again. The RC result is kept. Without it the loop stays closed,
and lock is declared again after 256 clean cycles.

6.6 Channel change and recalibration
------------------------------------

An accepted CHANNEL word restarts the sequence at the band search from any
state after START, and the RC result is kept. A word that arrives during
START is used by the search that follows. CTRL.recalibrate does the same
but repeats the RC ramp as well. Clearing CTRL.enable returns the logic to
OFF at once, with en low, and clears rc_valid.

6.7 cal_fail and channel_error
------------------------------

On a calibration failure the logic sets cal_fail and fail_cause, raises the
cal_fail interrupt and leaves the loop open, with the filter forced to
vfrc_mid, the PFD held and trim 32. It stays in FAIL until a recalibration,
an accepted CHANNEL word or a disable. A refused CHANNEL word sets
channel_error and its interrupt and changes nothing else.

6.8 Logic bench
---------------

The self-checking logic bench closes the logic around the loop model at its
typical fit. The rerun after the whole run (``signoff sim``, build/coord/logic)
passed all 12 cases, listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Outcome
   * - cal_fail
     - calibration that cannot succeed ends in cal_fail, cause 4
   * - window_phase
     - worst loop gain error 1.6 % over 36 window start phases
   * - band17_curve
     - trim 18, lock at 549 mV, loop gain 1.027 on a curved gain law
   * - rc_ramp
     - ramp of 701 cycles, ctrim 3
   * - force_stuck
     - 1 lock, 2 losses, no cal_fail
   * - pump_dead
     - no lock, cal_fail
   * - clamped_short
     - no lock, 1 loss, cal_fail
   * - slow_drift
     - 1 lock, 1 loss, cal_fail
   * - dropping_divider
     - trim 30, loop gain 1.011 with edges dropped above 3.40 and 3.37 GHz
   * - channel_change
     - band 16, trim 34
   * - relock
     - 1 loss, 2 calibrations
   * - bad_channel
     - channel_error raised

7 Electrical characteristics
============================

7.1 Conditions
--------------

The rows are simulated at the three corners below, except the rows that name
the typical corner alone. Mismatch rows run 20 samples with fixed seeds at the
typical corner.

=======  =======  ======  =======  ======  ==============================
Corner   Process  vdd     vcc      Temp    rppd, cap_cmim, npn13G2
=======  =======  ======  =======  ======  ==============================
typical  tt       1.20 V  2.500 V  27 C    typical
slow     ss       1.14 V  2.375 V  125 C   wcs
fast     ff       1.26 V  2.625 V  -40 C   bcs
=======  =======  ======  =======  ======  ==============================

7.2 Characteristics by corner
-----------------------------

The tables below are generated from the run folders of one whole run. Each
figure is the one that the row's bench printed at that corner, in the unit
of its limit. A mismatch row gives the range of its samples. "n/a"
marks a corner that the row does not name, and "not measured" a corner that
it names and for which the run gave no figure. The netlist column gives the
netlist that the figure came from, "model, schematic" for the loop model
fitted to the schematic blocks at that corner, and "configured" for the
logic's benches, which simulate no transistor netlist. The status column is
the one that ``signoff`` printed for the run. The rows of configuration
``cp`` are bound to the extracted pump, so they stay open until the pump is
drawn, whatever the schematic gives.

.. include:: datasheet_characteristics.rst

Two rows changed after the whole run. The nominal ramp was set to 705
cycles, and the ramp rerun gives 1.006, 1.237 and 0.783 (section 6.4). The
logic bench rerun gives 0 failures in 12 cases (section 6.8).

7.3 Closed loop
---------------

The loop bench closes the loop in two runs. The settling run (transistor
pump, PFD, lock window, filter, ramp comparator, bias and logic, with the
oscillator and divider fitted at the corner) runs 3 us from a 0.2 ns phase
error on the 3.30 GHz channel. Ten reference cycles of the whole transistor
loop, started at the settled phase, then check each division and the sign of
each pump correction, and give the power. At typical and slow the whole
transistor loop has no operating point from which to start those ten cycles,
so signoff records no loop figure there, and the figures below come from the
settling runs' logs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Typical
     - Slow
     - Fast
   * - band, trim, ctrim, offset code
     - 19, 28, 3, 2
     - 28, 29, 0, 2
     - 9, 36, 7, 2
   * - last four 64-cycle windows (ppm)
     - 10.64, 10.80, 10.41, -0.11
     - 1.37, 7.07, 11.24, 8.17
     - 12.33, 22.77, 4.17, 3.82
   * - largest tone beyond 2 MHz (dBc)
     - -35.6 at 2.93 MHz
     - -33.9 at 2.44 MHz
     - -45.0 at 4.39 MHz
   * - vctrl at the end (V)
     - 0.587
     - 0.514
     - 0.529
   * - pump node, last 64 cycles (V)
     - not measured
     - not measured
     - 0.446 to 0.638
   * - divisions off 16 + P, wrong corrections
     - not measured
     - not measured
     - 0 of 10, 0 of 11
   * - power (mW)
     - not measured
     - not measured
     - 59.4 (vcc 57.4, vdd 2.0)
   * - run
     - whole run, loop/typical (settling log)
     - build/coord/loop_slow (settling log)
     - whole run, loop/fast

The specification states power at typical, where it is not measured. The
59.4 mW at fast comes from the ten transistor cycles.

7.4 Jitter estimate
-------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the random jitter is an estimate from .noise runs, the
modulator's shaped quantization and an impulse-sensitivity expression for the
oscillator, integrated from 10 kHz to 62.5 MHz. The sources at the typical
corner, on the channel with the largest sum (3.245 GHz), are given below
(model bench, typical, whole run of 094197f).

==========  ==================
Source      Jitter (ps rms)
==========  ==================
modulator   1.314
folding     0.795
pump        0.696
reference   0.117
filter      0.093
oscillator  0.054
pfd         0.005
divider     0.004
sum         1.694
==========  ==================

8 Plots
=======

Every plot below comes from the typical corner of the whole run of 094197f,
with every block a schematic.

.. figure:: img/tuning_curves.png
   :width: 80 %

   Oscillator frequency against vctrl for all 32 bands (vco bench). The
   shaded strip is the output range of 3.20 to 3.36 GHz.

.. figure:: img/pump_curves.png
   :width: 80 %

   Up and down currents of the compensated pump at trims 0, 32 and 63, and
   their difference, over 0.30 to 0.90 V (cp bench).

.. figure:: img/lock_transient.png
   :width: 80 %

   Pump output and vctrl in the settling run on the 3.30 GHz channel, from a
   0.2 ns phase error (loop bench).

.. figure:: img/phase_noise_sources.png
   :width: 80 %

   Phase noise of the oscillator by source and their sum, an estimate
   (model bench, 3.245 GHz).

9 Not met
=========

The rows below miss their limit or have no figure. Each stands in
``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Row
     - Best figure
     - Reason
   * - jitter
     - 1.694, 1.595 and 2.038 ps at typical, slow and fast against 1.5
       (model estimate)
     - The modulator gives 1.31 ps at typical, folding through the pump
       curve 0.80 ps and the pump 0.70 ps. Three changes were made to the
       estimate and none yet to the design.
   * - kvco_min
     - 51.6, 43.4 and 50.7 MHz/V against at least 60 (vco bench)
     - The gain follows the cube of frequency across the bank, and more
       varactor breaks the port row at fast. Three attempts on band 17 at
       slow reached 58 MHz/V at best.
   * - cport
     - 0.334, 0.310 and 0.357 pF in band 31 against at most 0.3 (vco bench)
     - The largest port capacitance over 0.30 to 0.90 V. At 0.6 V it is
       0.20 to 0.28 pF.
   * - pulse_gain_high
     - 1.68, 1.82 and 1.59 of Icp against at most 1.05 (pulse bench)
     - The first PFD flop stays high up to 60 ps past reset and the pump adds
       about 20 ps. Three attempts.
   * - pulse_linearity
     - 67, 81 and 59 % against at most 5 % (pulse bench)
     - The same excess charge at small errors.
   * - pulse_step_settle
     - 9.6 ns at slow against at most 8 ns (pulse bench)
     - x undershoots by about 13 mV. Three attempts.
   * - lock_typical, lock
     - 22.77 ppm at fast against at most 20. The settling logs give 10.80 ppm
       at typical and 11.24 ppm at slow.
     - Not measured at typical and slow, where the whole transistor loop has
       no start state with the new oscillator.
   * - lock_point, pump_node_low, pump_node_high, loop_count,
       loop_correction
     - 0.529 V, 0.446 V, 0.638 V, 0 of 10 and 0 of 11 at fast, all within
       their limits
     - Not measured at typical and slow, for the same reason.
   * - loop_tone
     - -35.6 and -33.9 dBc at typical and slow (settling logs), -45.0 dBc at
       fast, against at most -40
     - An ideal pump and PFD in the same deck also miss it over 3 us, so the
       tone is mostly the settling tail.
   * - power
     - 59.4 mW at fast
     - Not measured at typical, for the same reason as the lock rows.
   * - model_agreement
     - none
     - The comparison of the model's and the settling run's step response is
       not built.
   * - bringup
     - none
     - The C bring-up code and its Verilator run are not built.
   * - setup_slack, hold_slack, route_violations
     - none
     - The logic's stock-flow script is not built.
   * - pump_mismatch, pump_mismatch_mc (drawn pump)
     - met on the schematic (1.03 uA worst corner, 1.41 uA worst sample)
     - The pump is not drawn, so there is no extracted netlist to judge.

The stretch rows, which gate nothing, are missed as well. The systematic pump
mismatch reaches 1.034 uA at fast against 1 uA (cp bench), and the jitter
estimate 2.038 ps against 1.0 ps (model bench).

The parts below are not built or not finished.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - State
   * - pump layout
     - The klayout.db script of the pump, its DRC, LVS and extraction, and the
       extracted pump in the loop.
   * - bring-up code
     - C code for power-up, band search, trim, channel change and relock.
   * - crossing runs
     - Each block's shortest bench at slow and cold, at fast and hot at low
       supply, and passives against transistors.
   * - loop bench time
     - The loop bench takes 37 to 50 minutes a corner against the 30 it aims
       at, so CI goes over its 45 minutes.
   * - oscillator noise
     - The jitter estimate's oscillator line comes from the
       impulse-sensitivity expression, not from a simulated
       impulse-sensitivity run.
   * - model fit
     - The model's ramp comparator is ideal, its lock window is the 2.1 ns
       design value, and bias and oscillator start-up times are assumed.
   * - faults
     - A circuit fault that moves a row of the model, and a layout fault,
       are not planted yet.
   * - measurement tests
     - The measurements in the cp, vco, div, buf and mmd decks have no
       known-answer tests yet.
