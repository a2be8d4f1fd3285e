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
(section 3.2). While one side conducts alone, a replica of the idle side's
current is switched onto the steering node, so the pulsed up and down
slopes agree as well (section 7.5).

Calibration logic on the reference clock brings the loop up once it is
enabled. It searches the oscillator band, measures the oscillator gain and
the filter's RC product, trims the pump current and the filter capacitance,
closes the loop and watches lock. The C bring-up code writes the settings,
among them pump offset code 3, enables the logic and checks every result
that it reads back (section 6.1).

The charge pump is drawn, and every bench that contains it simulates its
extracted netlist (section 3.4). Every other circuit is a schematic simulated
with junction areas and estimated wire loads. The logic goes through the
stock OpenROAD flow with no negative slack and no routing violation
(section 6.12). The characteristics by corner (section 7.2) come from the
whole run of commit faea60d, and the loop and jitter figures (sections 7.3
and 7.6) and the list of what is not met (section 9) from the whole run of
commit 5752b0f. Each is ``.ci/run`` on a clean clone, which signs off both
configurations, and faea60d repeats every figure of 5752b0f apart from the
logic's rows and the cal rows that it adds. The loop bench, pump, pulse and
oscillator figures of 5752b0f equal those of the whole run of cde122d to the
digits shown. Unless another run is named, the other figures come from the whole run
of commit 686ebc8, which differs from cde122d in the benches' bias, the vctrl
watch and its comparator, the oscillator's kick run, the model's pump and fits
and the filter bench, not in the loop's other circuits.
Figures of the previous revision, before the lock window, the pump's
switching and the filter were changed, come from the whole run of commit
5e63dfb. Those of the first pump layout come from the whole run of commit
c62bb76, and those of the schematic pump from the whole run of commit
094197f, made before the pump was drawn. Section 9 lists every row and part
that is not met.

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
            ──► en, band, trim, offset, cal_up, frc, frc_sel, ctrim, pfd_hold, p[3:0]   ◄── fb, slip, ramp_hi, vctrl_low, vctrl_high

The blocks are listed below with the netlist that the benches simulate.

.. list-table::
   :header-rows: 1
   :widths: 12 9 11 68

   * - Block
     - Supply
     - Netlist
     - Function
   * - bias
     - vdd
     - schematic
     - Beta-multiplier with start-up, 20 uA references, and the force taps
       vfrc_lo, vfrc_mid and vfrc_hi at 3/8, 1/2 and 5/8 of vdd from one rppd
       ladder.
   * - pfd
     - vdd
     - schematic
     - TSPC phase-frequency detector. Its hold input keeps both flops in
       reset.
   * - lockwin
     - vdd
     - schematic
     - Two static kit flops sample up on the falling edge of ref and dn
       about 0.8 ns after it. slip is raised when either is still high.
   * - cp
     - vdd
     - extracted
     - Compensated pump. Icp is vfrc_mid over an rppd resistor Rref matched
       to the filter's R1, so Icp times R1 holds over corners. It also holds
       the idle-current replicas on the steering node, the 6-bit current
       trim, the offset sink, the cal_up source and the switches that force
       the filter to a tap.
   * - lpf
     - none
     - schematic
     - Third-order passive filter (C1 R1 C2 and R2 C3) in rppd and cap_cmim,
       with a 3-bit capacitor trim. C2 includes the pump's output and C3 the
       oscillator's control port.
   * - rampcmp
     - vdd
     - schematic
     - Raises ramp_hi when vctrl is above vfrc_hi.
   * - vwatch
     - vdd
     - schematic
     - Window comparator on vctrl against taps of its own ladder at 5/16
       and 11/16 of vdd. Raises vctrl_low and vctrl_high for the logic's
       watch (section 6.7).
   * - vco
     - vcc, vdd
     - schematic
     - Cross-coupled npn13G2 LC oscillator with a pi-model coil, PMOS
       varactors on vctrl and a 5-bit cap_cmim bank (32 bands).
   * - qdiv
     - vcc
     - schematic
     - CML quadrature divide-by-two, two HBT latches.
   * - clkbuf
     - vcc
     - schematic
     - Emitter-follower CML buffers, one for I and one for Q, each output
       loaded by 150 fF.
   * - mmd
     - vcc, vdd
     - schematic
     - Four 2/3 cells (the first in HBT CML, the rest TSPC) with a CML to
       CMOS converter and a retiming flop. It divides by 16 + P.
   * - logic
     - vdd
     - RTL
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
Icp moves with the rppd corner, and Icp times R1 holds. The currents that
the cp bench measured on the extracted pump are given below, with the
largest up/down mismatch over 0.30 to 0.90 V at each trim, without device
mismatch (whole run of 686ebc8). They equal those of the whole run of 5e63dfb
to the digits shown, because the replicas and the new drivers carry no
current into out at DC.

=====  ==================  ==================  ==================
Trim   Typical             Slow                Fast
=====  ==================  ==================  ==================
0      48.5 uA, 1.30 uA    42.3 uA, 0.98 uA    57.7 uA, 1.84 uA
32     95.0 uA, 0.44 uA    81.1 uA, 0.95 uA    113.6 uA, 1.06 uA
63     141.4 uA, 1.48 uA   119.6 uA, 3.66 uA   169.8 uA, 1.71 uA
=====  ==================  ==================  ==================

The drawn pump delivers 0.6 to 1.0 % less current than the schematic pump
did before it was drawn (whole run of 094197f). The pump and bias draw
650, 646 and 699 uA from vdd at typical, slow and fast in the cp bench,
about 190 uA more than before the replicas, which take it.

Each side of the pump has an output switch, which connects its mirror to
out, and a steering switch, which takes the mirror's current to the
steering node x while the side is idle. A follower holds x at the level of
out. While one side conducts alone, the other side's idle current still
flows through x, and the follower cannot supply it within a pulse. A
replica of each side's current is therefore switched onto x while that side
conducts, and into a diode otherwise, so x carries no net current in any
state of the switches. The replicas are short devices on the mirrors' gate
lines, so they follow the trim, and they only have to match within some
5 %. Near the ends of the range each switch conducts only near one rail of
its gate, so a steering switch that turns off at the start of its own edge
leaves the mirror charging its drain for some 40 ps. Each steering gate is
therefore a NOR or NAND of the PFD phase and the output switch's own gate,
and turns its switch off only once the output switch conducts. The output
switch drivers are four times their first size. Section 7.4 gives the
pump's charge under pulses.

The offset sink draws 4 % of the trimmed Icp for each code of CONFIG. It
holds the phase error on one side of zero, so the residual mismatch folds
little modulator noise into the band. The logic turns it off while cal_up is
on. CONFIG resets to 0, and the bring-up code writes code 3 (12 % of Icp) at
power-up, the value that the filter design assumes. The loop bench and the
model bench run with code 3 as well. With code 2 the phase error of the
typical settling run reached the pump's excess charge near zero error
(section 7.5), and the run carried a -35.6 dBc tone at 2.93 MHz (loop bench,
schematic pump, whole run of 094197f).

The pump's output current noise is given below in pA/rtHz, with trim 32,
offset code 3 and out held at 0.60 V (cp bench, extracted pump on the bias
block, runs of 6845a02). The two sides share the bias chain, whose noise
cancels only while both conduct, and the offset sink carries it all the
time, so both rows are missed (design review R25).

==========================  =======  =======  =======  ==========
State at 100 kHz            Typical  Slow     Fast     Limit
==========================  =======  =======  =======  ==========
up alone (pump_noise_up)    32.45    30.63    34.43    at most 12
idle (pump_noise_idle)      4.413    4.133    4.687    at most 2.5
==========================  =======  =======  =======  ==========

cal_up sources Icp/64 into the filter while the force is released, and
serves only the RC measurement. While frc is high, both mirrors are parked
and the filter is held at the tap that frc_sel selects (0 vfrc_lo,
1 vfrc_mid, 2 or 3 vfrc_hi).

The lock window compares the PFD's pulses with the reference's half period. A
static kit flop (sg13g2_dfrbpq_1) samples up on the falling edge of ref, with
up delayed by two long-channel inverters. dn rises before the reference edge
that it belongs to, so a second flop samples it about 0.8 ns after the falling
edge, through an rppd and cap_cmim delay. slip is the OR of the two flops. It
moves up to 2.1 ns after ref falls (slow corners) and holds until the next
fall, so it is stable at the rising edge where the logic reads it. Only the
0.8 ns delay spreads with RC, and the rest of the window follows the
reference. The static flops also give every node of the block a DC path at
power-up. The window must be longer than the longest up pulse in lock plus 0.4
ns, at least 2.45 ns, and shorter than half the reference period, at most 4.0
ns, so that a slip of 4.5 ns always flags. The lockwin bench sweeps a late and
an early fb from 0.9 to 4.5 ns in 0.2 ns steps and gives the shortest error of
each sign that flags. Its windows at the three corners (whole run of 686ebc8)
and at the four crossing corners ("stiquad crossing runs", section 5) are
given below, all on the schematic. The loop model samples in the same way,
with the window fitted from a lockwin run at each corner.

================  ==============  ===============  ==============================
Corner            Late fb (ns)    Early fb (ns)    Missed, false, held pulses
================  ==============  ===============  ==============================
typical           3.3             3.1              0, 0, 0
slow              3.1             2.9              0, 0, 0
fast              3.5             3.3              0, 0, 0
slow_cold         3.1             2.9              0, 0, 0
fast_hot_low      3.3             3.3              0, 0, 0
slow_mos_fast_rc  3.3             3.3              0, 0, 0
fast_mos_slow_rc  3.5             3.1              0, 0, 0
================  ==============  ===============  ==============================

The filter's element values in the schematic are listed below. The trim
segments add 0.055, 0.11 and 0.22 of the nominal capacitance to each of C1,
C2 and C3, so code k gives 0.835 + 0.055 k of nominal and code 3 is nominal.
ctrim must only change with the loop open, because switching a segment dumps
its charge onto the filter.

=======  ==============================================
Element  Value (schematic)
=======  ==============================================
R1       48.1 kohm
C1       30.7 pF fixed, 2.02 to 14.17 pF in segments
R2       61.4 kohm
C2       0.209 pF fixed, 13.8 to 96.3 fF in segments
C3       41.8 fF fixed, 2.8 to 19.3 fF in segments
=======  ==============================================

The pump's output adds to C2 and the oscillator's control port to C3. The
model bench measures the pump's output capacitance at each corner and adds it
to C2 (0.194, 0.203 and 0.186 pF at typical, slow and fast), and the loop
bench found a control port of 0.228, 0.223 and 0.259 pF on the 3.30 GHz
channel (section 3.3). The filter was placed by the filter design script with
0.18 pF of pump output in C2 and 0.23 pF of port in C3, and with its total
capacitance held at the 37.8 pF that the calibration's nominal ramp of 705
cycles assumes. With nominal parts it crosses over at 2.0 MHz with 53.5 deg of
margin (50.7 deg at the worst of gain within 5 % and RC within 8 %), and its
third pole at 9.3 MHz passes -22.6 dB from the pump node to vctrl at 125 MHz,
against -12.6 dB for the previous placement. Because C2 shrank with the third
pole, each up pulse in lock moves the pump node by about 0.2 V (195 mV peak to
peak with nominal parts).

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
3.30 GHz channel are given below (loop bench logs, whole run of 686ebc8).

======================================  =======  =======  =======
Figure at 3.30 GHz                      Typical  Slow     Fast
======================================  =======  =======  =======
Band                                    19       28       9
Band step (MHz)                         15.68    15.12    15.80
Local gain at the preset vctrl (MHz/V)  84.6     83.8     75.5
Control-port capacitance (pF)           0.228    0.223    0.259
======================================  =======  =======  =======

3.4 Charge pump layout
----------------------

The pump is drawn by a klayout script from the device list of its schematic
(layout/cp.py), in a cell of 176.0 x 458.9 um. Transistors are drawn as single
fingers with the schematic's finger width, in rows with two dummies at each
end and a guard ring. Each mirror is placed in common-centroid order over two
rows that are each other's reverse, which cross-couples the pair. The two
tiers between the mirrors hold the follower, the switches with the down
cascodes, the compensator's sense and diode devices, and the gates that drive
the switches. The switches of the idle-current replicas stand at one end of
the switch rows, the up replica has a row of its own in the PMOS tier, and the
down replica's diode sits with the compensator's devices. The down replica and
the up replica's diode are placed in a row of the bias tier. The down mirror
sits below the two tiers with its drains upwards, and the up mirror above them
is turned so its drains face down. The bias, the trim DAC and the rest of the
logic sit below the down mirror, and the resistors and capacitors above the up
mirror. Every device pin drops on Metal2 to a Metal3 track of its net in the
channel above or below its tier, and Metal4 spines join the tracks of a net.
The nets that move within a reference cycle, the replicas' nodes and the
drivers' stack nodes among them, keep 1 um from every other wire and run
nearest the row that they serve. The ports are labelled on Metal3. The plot is
in section 8.

The pump passes DRC, and LVS matches 171 devices and 23 ports. Both
planted faults of its configuration fail LVS (the up compensator's gate on
the wrong line in the schematic, and the row end dummies tied to a mirror
gate line in the layout). The extracted netlist of the whole run of 686ebc8
holds 3397 fF of wiring capacitance in all. The capacitance of the fast
nets to every other node is given below, against the previous layout (whole
run of 5e63dfb) and the first layout (whole run of c62bb76), which gave each
net its own track in every channel that it reached.

=============  ==============  ===============  ==============
Net            Present (fF)    Previous (fF)    First (fF)
=============  ==============  ===============  ==============
out            90.6            77.5             115.1
x              83.0            67.7             158.3
pu             53.8            55.5             129.8
nb             79.9            75.1             114.5
nd             57.3            49.1             47.7
vcp            24.3            23.1             42.3
vcn            36.9            31.8             51.4
switch gates   39.6 to 52.0    26.1 to 33.1     44 to 61
replica nodes  32.5 to 42.9    none             none
=============  ==============  ===============  ==============

Most of the capacitance on the fast nets is the coupling of each finger's
source and drain strips across its own gate and to the guard ring beneath.
The replica switches add to x, and the output switch drivers, now four
times their first size, add to the switch gates. The switch gates are
driven by gates drawn as transistors in the schematic, sized for the switch
and its wiring, because a library gate drawn flat by this script slews its
load in about the length of the shortest pulse.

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
     - bias, oscillator, dividers and both comparators on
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
     - PFD held in reset, no up or dn pulse, asserted from power-up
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
     - lock window flag, moves within 2.1 ns after the falling edge of ref
   * - ramp_hi
     - out
     - vdd CMOS
     - vctrl above vfrc_hi
   * - vctrl_low
     - out
     - vdd CMOS
     - vctrl below 5/16 of vdd, from vwatch
   * - vctrl_high
     - out
     - vdd CMOS
     - vctrl above 11/16 of vdd, from vwatch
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
p[3:0], fb, slip, ramp_hi, vctrl_low and vctrl_high) connect to the pins
above.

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
   * - vctrl_low, vctrl_high
     - in
     - reference
     - vctrl below 5/16 or above 11/16 of vdd, from vwatch, synchronized
       in the logic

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
     - [1:0] pump offset code, forced to 0 while cal_up is on. The
       bring-up code writes 3.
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
     - [0] lock, [1] loss, [2] cal_done, [3] cal_fail, [4] channel_error,
       [5] band_step
   * - 0x1C
     - IRQ_ENABLE
     - RW
     - 0
     - same bits as IRQ_STATUS
   * - 0x20
     - BAND_COUNT
     - RO
     - 0
     - [13:0] divider edges in 4096 reference cycles in the band that the
       search ended on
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
[5]       busy            calibration or band step in progress
                          (states 1 to 11)
[6]       cal_fail        calibration failed, loop left open
[10:7]    fail_cause      cause of the last cal_fail, table below
[15:11]   band            oscillator band in use
[21:16]   trim            pump trim in use
[24:22]   ctrim           filter trim in use
[25]      rc_valid        the RC ramp has been measured
[27:26]   loss_cause      cause of the last loss of lock, table below
[28]      channel_error   the last CHANNEL write was refused
[29]      vctrl_low       vwatch finds vctrl below 5/16 of vdd
[30]      vctrl_high      vwatch finds vctrl above 11/16 of vdd
========  ==============  ==========================================

The state codes are listed below.

====  ===========  ====  ===========
Code  State        Code  State
====  ===========  ====  ===========
0     OFF          8     RC_SETTLE
1     START        9     RC_RAMP
2     BAND_SETTLE  10    RC_PICK
3     BAND_COUNT   11    PRESET
4     BAND_PICK    12    CLOSED
5     TAP_SETTLE   13    FAIL
6     TAP_COUNT
7     KVCO_CALC
====  ===========  ====  ===========

The fail causes are listed below.

====  ====================================================
Code  Cause
====  ====================================================
1     counts do not rise with band
2     no divider edge within 64 cycles after a tap settles
3     gain chord zero, negative or above 4095 edges
4     channel outside the force taps, not taken past them (6.4)
5     gain outside the trim's range and not a flat band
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

6.1 Bring-up code
-----------------

The bring-up code (firmware/stiquad.c, C99) reaches the logic only through a
register read, a register write and a delay in microseconds, which the
platform supplies, so the same code runs against the simulation and on a
processor. It polls every 20 us, and every wait is bounded by a count of
polls taken from the sequencer's lengths and the TIMING setting. STATUS and
the count registers cross from the reference domain as plain buses, so the
code takes each of them once two reads in a row agree.

The power-up sequence (``stiquad_power_up``) with the default settings
performs the steps below in order. Every write is read back, and a step
whose check fails returns its error code at once.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Step
     - Access
     - Check
   * - Start state
     - Read CTRL and STATUS.
     - enable clear, state OFF
   * - Settings
     - TIMING 0x08001000, RAMP_NOMINAL 705, CONFIG 3, IRQ_ENABLE 0x1F.
     - each reads back as written
   * - Channel
     - CHANNEL 0x34CCC (3.30 GHz), after the word is checked against
       3.200 to 3.360 GHz without a bus access.
     - channel_error clear, CHANNEL reads the word
   * - Enable
     - IRQ_STATUS 0x1F to clear it, then CTRL.enable (auto_relock clear).
     - IRQ_STATUS reads 0, CTRL reads back
   * - Calibration
     - Poll IRQ_STATUS for cal_done or cal_fail, at most 136 polls at the
       default timing.
     - cal_fail clear
   * - Results
     - Read STATUS, BAND_COUNT, CHORD, RAMP_COUNT and the band's TRIM_TABLE
       entry.
     - state CLOSED, not busy, fail cause 0, rc_valid, band count within
       1 % of 4096 N / Nint, both chords 1 to 4095, ramp 0.75 to 1.30 of
       nominal, table entry valid and equal to the trim
   * - Lock
     - Poll STATUS for locked, at most 34 polls.
     - lock interrupt set, no loss interrupt

The other sequences are listed below. Each of them reuses the channel,
calibration and lock steps above.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Function
     - Action
   * - ``stiquad_set_channel``
     - Checks the word against the range before any access and requires the
       logic enabled, clears IRQ_STATUS, writes CHANNEL, then waits for
       calibration and lock.
   * - ``stiquad_check_lock``
     - Reports and clears a loss interrupt (the loss cause is kept), then
       requires channel_error and cal_fail clear, state CLOSED, locked and
       CHANNEL holding the last good word.
   * - ``stiquad_relock``
     - Writes CTRL.recalibrate, which reads back as 0, then waits for
       calibration and lock and checks that the channel is unchanged.
   * - ``stiquad_power_down``
     - Clears CTRL and waits up to 16 polls for state OFF, not locked and
       not busy.

A channel outside the range is refused before the bus is touched, so the loop
stays locked on its last good channel. A word written to CHANNEL by other
code and refused by the logic is reported by ``stiquad_check_lock`` until a
good word is written. The error codes are listed below.

====  ========================  ================================================
Code  Name                      Meaning
====  ========================  ================================================
0     STQ_OK                    sequence completed
1     STQ_ERR_ARGUMENT          null pointer or a setting outside its field
2     STQ_ERR_BUS               an access ended in pslverr or never completed
3     STQ_ERR_READBACK          a register read back other than expected
4     STQ_ERR_STATE             the logic was not in the state the step needs
5     STQ_ERR_CAL_TIMEOUT       no cal_done or cal_fail within the bound
6     STQ_ERR_CAL_FAIL          the logic raised cal_fail
7     STQ_ERR_CAL_RESULT        a calibration result outside its check
8     STQ_ERR_LOCK_TIMEOUT      no lock within the bound
9     STQ_ERR_NOT_LOCKED        the loop is closed but not locked
10    STQ_ERR_LOSS              a loss interrupt was raised
11    STQ_ERR_CHANNEL_RANGE     channel outside 3.200 to 3.360 GHz
12    STQ_ERR_CHANNEL_REJECTED  the logic refused a CHANNEL word
====  ========================  ================================================

6.2 Sequence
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
     - Gain at the expected lock voltage, pump trim, trim table entry. A
       channel that the band cannot take goes once to the other band that
       brackets it, and the three taps are counted again (6.4).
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

6.3 Band search
---------------

For each band from 0 upward the logic waits 64 cycles and counts divider
edges over 4096 cycles. It compares Nint x 8191 x count with the channel word
x 4096, which is the oscillator frequency against the channel at vfrc_mid.
The search stops at the first band at or above the channel, and takes the
band below instead when that one lies nearer. Band 31 is taken when no band
reaches the channel. A count that does not rise with band raises cal_fail
(cause 1). The count of the band that the search ends on is kept in
BAND_COUNT.

6.4 Gain measurement and pump trim
----------------------------------

The filter is forced to each of the three taps in turn (3/8, 1/2 and 5/8 of
vdd). After the settle time the logic waits for a divider edge (cause 2 if
none comes within 64 cycles) and counts edges over 16384 cycles, so that one
count is under 2 % of a chord. The two chords, d1 from vfrc_lo to vfrc_mid
and d2 from vfrc_mid to vfrc_hi, are kept in CHORD. A chord that is zero,
negative or above 4095 raises cause 3.

The gain is taken at the channel's expected lock voltage x, in tap steps from
vfrc_mid, from the parabola through the three counts: (d1 + d2)/2 +
(d2 - d1) x. The trim aims at Icp times the local gain of 100 uA times
80 MHz/V, the filter's nominal product. Because the taps and the pump
reference both follow vdd, the aim is ratiometric. The bend term multiplies
a one-edge error in a count, so the product can miss that aim by several
times the 3 % that two counts read on a chord, and a curve that is not a
parabola between the taps adds its own error. The trim reaches quotients
32 + trim of 32 to 95. A quotient up to 5 % past either end (31, or 96 to
99) takes the end code, so a gain near either end of the trim's reach is
trimmed up to 5 % short. One further out is refused on that band, and the
flat fallback below is the only case in which it is still taken.
The trim is written to the band's TRIM_TABLE entry.

A lock point outside the lo and hi tap frequencies, or a refused gain, does
not end the calibration at once. The logic moves to the other band that
brackets the channel, the band below when the channel lies under the band's
vfrc_mid frequency and the band above otherwise, and measures its three taps
again. The channel's lock point then lies on the other side of vfrc_mid, up
to a whole band step from it. The tuning curves bend with process and
temperature. With fast devices and heat the lower half of each band is too
flat for the largest trim while the upper half is not, and with slow devices
and cold the upper half is.

Hot with fast devices, adjacent bands overlap by only a few megahertz at
vfrc_hi, so a channel just above the lower band's vfrc_hi frequency lies on
the flat half of the upper band. The logic therefore keeps the first band as
a spare in two cases:

- its lock point lies past an outer tap by at most a quarter of that side's
  chord (a quarter tap step, 1/32 of vdd, half way to the watch tap), and
  the parabola's gain there asks for a quotient within the trim's reach;
  past the taps a parabola that bends to no gain refuses the lock point;
- its lock point lies within the taps and its quotient is 100 to 158, a band
  too flat for the trim, which runs at the end code 63.

On the second band a quotient within the trim's reach is taken, with the
lock point within the taps or within the same quarter chord past them.
Failing that, a spare past the taps is taken with its trim, and then a flat
band within the taps at the end code, the second band before the first. A
flat band's loop gain is 95/158 (0.60) to 1 of nominal. The loop's phase
margin rises as its gain falls below nominal: on the filter's design values
it is 53.5 deg at nominal gain and 63.2 deg at 0.60 (model/filter_design.py).
The bands need a lock point past the taps where they are flattest and
overlap least, hot with fast devices and cold with slow ones, and there the
drift that can follow moves it back towards vfrc_mid (6.7).
Only when no band can be taken does the logic raise cause 4 (channel outside
the taps, or past them beyond the quarter chord) or cause 5 (gain refused),
and STATUS then shows the second band and its cause. From band 0 or band 31
there is no band beyond, and the first cause is raised.

With these rules every channel word from 3.20 to 3.36 GHz calibrates at
every crossing of process, supply and temperature that the cal bench ran,
each swept in 0.1 MHz steps through the logic on the band frequencies of
transistor runs, and again on the same tables with each band's chords
scaled to 0.80 about vfrc_mid, bands flatter than the runs give (stiquad
crossing runs, section 9, run of c857039). On the runs' tables the loop gain
is 0.911 to 1.077 of nominal, and at fast devices and 125 C at least 0.950.
At 0.80 of the chords it is at least 0.722, at fast devices, 125 C and
vdd 1.26 V, where lock points lie up to a quarter tap step past the taps.

6.5 RC ramp and filter trim
---------------------------

The filter is forced to vfrc_lo at ctrim 3 for the settle time. The force is
then released with cal_up on, the offset sink off and the PFD held, and the
logic counts cycles until ramp_hi rises at vfrc_hi. The count is kept in
RAMP_COUNT. A ramp that has not ended after twice RAMP_NOMINAL raises cause 6,
and one outside 0.75 to 1.30 of RAMP_NOMINAL raises cause 7. The ctrim code k
chosen is the one for which the count times 0.835 + 0.055 k lies nearest
RAMP_NOMINAL, which centres the filter's RC product.

RAMP_NOMINAL resets to 705, and the filter's total capacitance is held at
the value that this nominal assumes. With the extracted pump and the present
filter the ramp bench takes 715.0 cycles at typical, 877.0 at slow and
557.7 at fast, which is 1.014, 1.244 and 0.791 of that nominal (whole run
of 686ebc8). The previous filter took 718.0, 880.9 and 559.9 cycles (whole
run of 5e63dfb).

6.6 Lock and loss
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

6.7 Temperature tracking
------------------------

After calibration the die may move anywhere within -40 to 125 C. At a fixed
band and vctrl the oscillator then runs 15 to 21 MHz faster cold than hot
with slow devices, most near vfrc_mid (the model bench's fits at slow and
slow_cold, model README), so vctrl falls as the die cools and rises as it
warms. The band search picks
the band nearest the channel at vfrc_mid, so the lock point lies within half
a band step (6 to 9 MHz) of vfrc_mid and leaves room for drift both ways,
except on a channel calibrated on the other band (6.4). That second band is
needed at the temperature ends, hot with fast devices and cold with slow
ones, and there the drift that can follow moves the lock point back towards
vfrc_mid. A channel taken on a flat band at the end code (6.4) is the
exception. It lies below vfrc_mid hot, and cooling moves it further down, so
enough cooling makes the watch step it to the band below, whose gain is
measured again there (not simulated for a flat-band channel). The room
is smaller than the whole drift where the lock point lies off centre or the
gain is high, and the watch on vctrl covers the rest.

The window comparator vwatch compares vctrl with 5/16 and 11/16 of vdd
(0.375 and 0.825 V at 1.2 V), which keeps it at least 25 mV inside the pump's
matched range of 0.30 to 0.90 V over vdd 1.14 to 1.26 V. Its two outputs
pass a two-flop synchronizer and can be read in STATUS[30:29]. In CLOSED
with lock declared, a counter rises on every cycle that vctrl lies past one
tap and falls on every cycle that it lies inside the window. The watch trips
when the counter reaches 255, so the modulator's ripple on vctrl neither
holds it off nor trips it. It runs whether or not auto_relock is set.

On a trip the logic raises band_step (IRQ_STATUS[5]) and steps the band by
one, down when vctrl is low and up when it is high. The lock point moves by
most of a band on the new band, and with it the oscillator's gain, so the
logic measures the gain again. With the PFD held and the modulator off it
counts at the three force taps and sets the trim from the counts, as the
calibration does (6.4), from TAP_SETTLE through PRESET. The RC result and
ctrim are kept, and cal_done is not raised. A lock point outside the force
taps or a gain outside the trim's range is handled as in the calibration,
so the step may end on the other neighbour, on a flat band at trim 63, or in
cal_fail. The loop then closes as after calibration, and the lock interrupt
follows once lock is declared again. Lock is lost for at most 66440
reference cycles (0.53 ms) a step with TIMING at its reset value. At
band 0 with vctrl low, or band 31 with vctrl high, there is no band to step
to, and the logic raises band_step and starts a relock instead (band search
and gain measurement with the RC result kept, about 1.2 ms with the loop
open). The end bands lie about 100 MHz outside the channels, so this is not
expected in use.

In the logic bench's temperature ramps the loop gain after a step lies 3.4
to 18.8 % above nominal (row step_gain_error, 6.10). That is the error of the
gain reading from three tap counts, the cause of trim_gain_error as well,
and it grows on the cold curves, whose gain rises in the lower half of the
range. The same ramps on the logic of 01e847a, which kept the trim, gave up
to 24.3 %.

6.8 Channel change and recalibration
------------------------------------

An accepted CHANNEL word restarts the sequence at the band search from any
state after START, and the RC result is kept. A word that arrives during
START is used by the search that follows. CTRL.recalibrate does the same
but repeats the RC ramp as well. Clearing CTRL.enable returns the logic to
OFF at once, with en low, and clears rc_valid.

6.9 cal_fail and channel_error
------------------------------

On a calibration failure the logic sets cal_fail and fail_cause, raises the
cal_fail interrupt and leaves the loop open, with the filter forced to
vfrc_mid, the PFD held and trim 32. It stays in FAIL until a recalibration,
an accepted CHANNEL word or a disable. A refused CHANNEL word sets
channel_error and its interrupt and changes nothing else.

6.10 Logic bench
----------------

The self-checking logic bench closes the logic around the loop model at its
typical fit, and at its slow fit for one temperature case. The table gives
its 17 cases in a run of the bench on 7ca30c4, whose logic takes a lock
point a quarter chord past the taps and flat bands to quotient 158 (python3
tests/logic_bench.py), which passed them all. The cases other than
reach_band and flat_band gave the outcomes of the run on 7362c51.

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
   * - other_band
     - 3 MHz under band 17's mid point the gain asks for more than the trim
       has, and 6 MHz under it the channel lies below vfrc_lo; both
       calibrate on band 16 at the second try: trims 16 and 22, lock at
       742 and 714 mV, loop gain 0.962 and 0.994
   * - reach_band
     - 3.3 MHz under band 17's mid point on a law flat in its lower half the
       gain asks for more than the trim has, and band 16 holds the channel
       0.7 MHz past vfrc_hi, within a quarter of its chord; band 16 is
       taken with trim 25, lock at 755 mV, loop gain 0.975
   * - flat_band
     - 1 MHz under band 17's mid point on a flatter law the gain asks for a
       quotient of about 137, and band 16 would need its lock point 5.5 MHz
       past vfrc_hi, beyond a quarter of its chord; band 17 is taken at
       trim 63, lock at 570 mV, loop gain 0.705
   * - rc_ramp
     - ramp of 712 cycles, ctrim 3
   * - force_stuck
     - 2 locks, 2 losses, no cal_fail
   * - pump_dead
     - no lock, cal_fail
   * - clamped_short
     - 1 lock, 1 loss, cal_fail
   * - slow_drift
     - 1 lock, ended by a band step whose gain measurement the drift
       spoils, then cal_fail
   * - dropping_divider
     - trim 33, loop gain 1.022 with edges dropped above 3.40 and 3.37 GHz
   * - channel_change
     - band 16, trim 36
   * - relock
     - 1 loss, 2 calibrations
   * - bad_channel
     - channel_error raised
   * - temperature_slow
     - On the slow fit, three channels (3.3000, 3.2653 and 3.2318 GHz)
       ramped from 125 to -40 C over 150000 cycles in lock, held 20000
       cycles and ramped back, with the model's cold shift (model README).
       The ramp stands still while the PFD is held, so the tap counts of a
       step see one temperature. Each channel stepped down once and up
       once, with band_step raised, no loss and no recalibration. Lock was
       lost for at most 66224 cycles against 66440, vctrl stayed within 334
       to 800 mV in lock, and the loop gain after the steps was 1.061 to
       1.188.
   * - temperature_typical
     - The same ramp, shift and channels on the typical fit. Each stepped
       down once, lock was lost for at most 66213 cycles, vctrl stayed
       within 354 to 821 mV, and the loop gain after the step was 1.034 to
       1.088.

6.11 Bring-up run
-----------------

The bring-up run (bench ``firmware``) builds the logic and the loop model at
its typical fit with Verilator and runs the bring-up code against them. A
C++ top level drives APB at 50 MHz for each register access of the code and
lets the model run between the bus edges. Each step is judged by the error
code that the code returns and by the model. After every step that ends in
lock the logic must be locked, the divider must give the reference's count
within one edge over 8192 reference cycles, the oscillator must lie within
0.1 % of the channel, CHANNEL must hold the channel, and the logic must have
calibrated as often as the steps asked. A step gets at most 400000 APB
cycles. The whole run of 686ebc8 gave 0 failures in 8 steps (row
``bringup``), listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 34 14 34

   * - Step
     - Action and expected code
     - Reference cycles
     - Result
   * - power_up
     - power-up on 3.300 GHz (Nint 26, X 3276) with offset code 3, STQ_OK
     - 166177
     - band 19 (4160 edges), trim 34, ctrim 3, ramp 708
   * - channel_change
     - 3.2475 GHz (Nint 25, X 8027), STQ_OK
     - 146068
     - band 16 (4265 edges), trim 35
   * - channel_out_of_range
     - six words outside the range or their fields and both ends of the
       range, STQ_ERR_CHANNEL_RANGE with no bus access
     - 8217
     - still locked on 3.2475 GHz
   * - channel_rejected
     - four bad words written to CHANNEL by other code,
       STQ_ERR_CHANNEL_REJECTED
     - 8278
     - still locked on 3.2475 GHz
   * - channel_return
     - back to 3.300 GHz, STQ_OK
     - 158612
     - band 19, trim 34
   * - loss_of_lock
     - every tuning curve of the model moved 40 MHz down, STQ_ERR_LOSS
     - 2520
     - loss cause 1 (slips) at the first poll
   * - relock
     - recalibration on 3.300 GHz, STQ_OK
     - 176128
     - band 21 (4154 edges), trim 34
   * - power_down
     - enable cleared, STQ_OK
     - 20
     - en low, not locked

The planted fault ``firmware_band_field`` reads the band from STATUS one bit
too high, so the code checks the wrong trim table entry, returns
STQ_ERR_CAL_RESULT and misses the row.

6.12 Logic flow
---------------

The logic goes through the stock OpenROAD flow for ihp-sg13g2 (flow/run.sh,
bench ``flow``) with the reference clock at 125 MHz, the APB clock at
50 MHz and a 5 % derate, timed at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners together. The sequencer multiplies by shift
and add, one bit a reference cycle, and its divider takes four cycles a
quotient bit, so no arithmetic path spans more than one step. In the whole
run of 686ebc8 the flow took 2321 s on 3 cores and gave the figures below.

=====================================  ==========================
Figure                                 Value
=====================================  ==========================
cells after synthesis                  12,017 (1,772 registers)
cells after routing, core area         12,386, 476,509 um2
setup slack, slow and fast             0.703 ns (slow)
hold slack, slow and fast              0.037 ns (fast)
detailed-route and antenna violations  0
=====================================  ==========================

The synthesis and routing counts come from the flow's reports of the
development run build/flow_h/run6, which gave the same three slack and
violation figures in 1488 s.

A flow run on commit d071e6b, which added the watch on vctrl and the STEP
state, gave a setup slack of 0.844 ns, a hold slack of 0.028 ns and no
violations in 2797 s (``flow/run.sh``, build/flow/work). The whole run of
faea60d, whose sequencer keeps a flat band as a fallback (6.4), gave a setup
slack of 0.502 ns and a hold slack of 0.038 ns, with no violation. A flow
run on c857039, whose sequencer takes a lock point past the taps and has an
eight-bit trim quotient (6.4), gave a setup slack of 0.2146 ns, a hold slack
of 0.0474 ns and no violation (signoff sim signoff/stiquad.toml flow
--corner typical, build/flow_c).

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

The tables below are generated from the run folders of the whole run of
faea60d, whose figures equal those of the whole runs of 1811028 and 5752b0f
apart from the logic's rows and the cal rows that it adds. Each figure is the one that the row's bench printed at that corner,
in the unit of its limit. A mismatch row gives the range of its samples.
"n/a" marks a corner that the row does not name, and "not measured" a corner
that it names and for which the run gave no figure. The netlist column gives
the netlist that the figure came from, "layout" for the extracted pump alone,
"model, schematic" for the loop model fitted at that corner, and "configured"
for the benches of the logic and the bring-up code, which simulate no
transistor netlist. In configuration ``stiquad`` every bench that holds the
pump simulates its extracted netlist beside the schematic blocks, and the
column and the status then read "schematic", because the netlist is not
wholly extracted. The status column is the one that ``signoff`` printed for
the run. Configuration ``cp`` ended in SIGNOFF PASS. Configuration
``stiquad`` misses the rows of section 9, so it cannot pass, and its faults
check was still running when these tables were generated from its finished
spec step.

.. include:: datasheet_characteristics.rst

7.3 Closed loop
---------------

The loop bench closes the loop with the extracted pump and offset code 3 on
the 3.30 GHz channel. It fits the oscillator and divider at the corner,
chooses the band and pump trim as the logic would, and takes the filter trim
from the filter's RC measured at the corner. The settling run (pump, PFD,
lock window, filter, ramp and window comparators, bias and logic, with the
oscillator and divider fitted) runs 3 us from a 0.2 ns phase error. Its lock
figure is the worst of the last four 64-cycle windows, and the slips that
the lock window flags over the last 256 reference cycles are counted for the
row lock_slips. vwatch drives the logic's watch synchronizer through the
same input bridge as the clocks, and the cycles in which either synchronized
input is high over the same 256 cycles are counted for the row lock_watch.
The phase step takes vctrl below the low tap for a few cycles while the loop
acquires, which the sequencer ignores because lock is not yet declared. The
tone and the reference spur (section 7.4) are taken from the same run.

Beside the settling run, the bench makes the block runs of the loop model
and runs the ten transistor cycles. The block runs include a pulse
run of the PFD and pump into the filter at the trim in use, its capacitors
charged to the lock voltage, at leads of 0.4 to 1.3 ns. It gives the
model's offset share, from the lead of zero net charge, and its switching
charge. The loop model runs the same phase step, and the mean vctrl of each
reference cycle is compared between the two. The start state of the whole
transistor loop is found from a 2 ns transient that ramps vcc up in 1 ns,
because Newton's method from a flat start does not converge with the
npn13G2 oscillator core. Its end state seeds the operating point at the
preset, where the fitted curve gives the channel. Ten reference cycles of
the whole transistor loop, started from that point at the static phase of
the offset code (0.96 ns), check each division against 16 + P and the sign
of each pump correction, and give the power. The figures of the whole run
of 5752b0f are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Typical
     - Slow
     - Fast
   * - band, trim, ctrim, offset code
     - 19, 29, 3, 3
     - 28, 30, 0, 3
     - 9, 35, 7, 3
   * - last four 64-cycle windows (ppm)
     - 17.24, 19.63, 2.13, 1.97
     - 4.34, 8.55, 3.57, 7.15
     - 17.14, 5.52, -0.60, 6.30
   * - largest tone beyond 2 MHz (dBc)
     - -45.9 at 4.88 MHz
     - -40.1 at 2.44 MHz
     - -43.4 at 4.88 MHz
   * - slips, last 256 cycles (whole run)
     - 0 (1 in 375)
     - 0 (1 in 375)
     - 0 (1 in 375)
   * - phase error, last four windows (ns)
     - 0.650 to 1.742
     - 0.579 to 1.670
     - 0.659 to 1.766
   * - vctrl, last 64 cycles (V)
     - 0.5881
     - 0.5128
     - 0.5302
   * - pump node, last 64 cycles (V)
     - 0.478 to 0.718
     - 0.416 to 0.629
     - 0.394 to 0.703
   * - reference spur (dBc)
     - -60.5
     - -62.1
     - -58.4
   * - pulse run's zero lead (ns)
     - 1.233
     - 1.219
     - 1.258
   * - model against transistors (% of peak)
     - 11.57
     - 12.48
     - 14.86
   * - divisions off 16 + P, wrong corrections
     - 0 of 10, 0 of 11
     - 0 of 10, 0 of 11
     - 0 of 10, 0 of 11
   * - power (mW)
     - 57.99 (vcc 55.89, vdd 2.11)
     - 58.38 (vcc 56.58, vdd 1.80)
     - 59.96 (vcc 57.37, vdd 2.59)

The phase error stays on one side of zero at every corner, as offset code 3
intends. Lock is met at every corner, and no slip is flagged in the last 256
cycles. Each run flags one slip in its first 119 cycles, after the phase step.
The tone meets -40 dBc at every corner, at slow by 0.07 dB. The model agrees
with the transistors within 11.57, 12.48 and 14.86 % of the step's peak at
typical, slow and fast. The model runs the 3 us in about 3 s of CPU, against
1239 to 1410 s for the settling run beside the rest of the sign-off.

The settling run was repeated with the lock point at each watch tap (5/16 and
11/16 of vdd) on the band of the 3.30 GHz channel, at trim 63, where the pump
node's saw is widest. The channel is the word nearest the fitted curve's
frequency at the tap. The table gives the pump node over the last 64
reference cycles (make watch-taps, build/watch_taps/TAP_CORNER, commit
41710b1). The high-tap run at fast stopped at 1.46 us on its time step, and
its figures come from the same deck run by hand with a 100 ps step limit
(build/watch_taps/high_fast_tmax100).

==================  ===============  ===============  ===============
Tap                 Typical          Slow             Fast
==================  ===============  ===============  ===============
low, vctrl (V)      0.3756           0.3570           0.3940
low, node (V)       0.208 to 0.594   0.218 to 0.548   0.209 to 0.650
high, vctrl (V)     0.8251           0.7840           0.8667
high, node (V)      0.662 to 1.001   0.648 to 0.921   0.673 to 1.072
==================  ===============  ===============  ===============

The node leaves the pump's matched range of 0.30 to 0.90 V at both taps at
every corner, because at trim 63 it saws 0.14 to 0.19 V below and 0.14 to
0.21 V above vctrl. It stays in range only for lock points of about 0.49 to
0.69 V at fast. The same runs miss loop_tone at the low tap (-37.6, -31.0
and -33.4 dBc) and at the high tap at slow (-38.0 dBc). A smaller saw (design
review R24), or taps and an accepted lock window within that span, would
close it (signoff/pending, watch_taps).

7.4 Reference spur
------------------

With offset code 3 the sink draws 12 % of Icp all the time, and in lock the
PFD balances it with an up pulse of about 1 ns in every reference cycle.
The pulse's charge lands on C2 at once and the sink draws it back over the
whole cycle, so the pump node saws at 125 MHz, and R2 and C3 pass part of
the saw to vctrl. The loop bench takes the 125 MHz amplitude of vctrl over
the last 1 us of the settling run and turns it into the oscillator's
sideband with the local gain at the lock point (row ref_spur, at most
-60 dBc). The figures at the three corners (whole run of 686ebc8) and at the
slow-and-cold crossing ("stiquad crossing runs", section 6) are given below.

===========  ======================  =====================  ===============
Corner       vctrl at 125 MHz (mV)   Local gain (MHz/V)     Sideband (dBc)
===========  ======================  =====================  ===============
typical      3.54                    84.6                   -58.4
slow         2.79                    83.8                   -60.6
fast         4.80                    75.5                   -56.8
slow_cold    3.09                    87.8                   -59.3
===========  ======================  =====================  ===============

Before the filter was placed with the pump's output capacitance, the typical
settling run carried 7.33 mV at 125 MHz on vctrl, a sideband of -52.1 dBc
(loop bench, development run). The row is now met at slow alone. A sink drawn
only in a window opened by the up pulse was tried in schematic decks, where it
left 8.7 dB less ripple on vctrl at typical. Its charge moved by -33 to +39 %
over the corners against the 10 % that the loop bench's start phase and the
model's offset share allow, so it is not in the design (failure note "Loop:
reference spur above -60 dBc").

7.5 Pump and detector under pulses
----------------------------------

The pulse bench drives the PFD and the extracted pump through kit buffers
with the offset off and out held at 0.30, 0.60 and 0.90 V, and gives the net
charge of each reference cycle against the phase error. The pulsed pump
curves in section 8 show it at typical. Icp is taken as the slope of
charge against error at 0.5 to 1.5 ns. The gain near zero error is the
slope within 0.1 ns of zero over Icp, and the linearity error is the
largest departure of the charge from Icp times the error over 0.1 to
1.5 ns. pulse_mismatch is the largest difference of the up and down slopes
at 0.5 to 1.5 ns. The pulse rows of the whole run of 686ebc8 are given below,
each the worst over the three output levels.

========================  ===============  =========  =========  =========
Row                       Limit            Typical    Slow       Fast
========================  ===============  =========  =========  =========
pulse_gain_low            at least 0.95    1.038      1.091      1.018
pulse_gain_high           at most 1.05     1.161      1.209      1.125
pulse_linearity (%)       at most 5        14.3       17.3       11.2
pulse_mismatch (uA)       at most 4        1.36       2.31       2.04
pulse_step_settle (ns)    at most 8        12.7       16.0       12.9
========================  ===============  =========  =========  =========

The figures are compared below with the previous revision (whole run of
5e63dfb), which had neither the replicas nor the steering gates that wait
for the output switch, and with the first layout (whole run of c62bb76),
which also had the previous PFD buffers and switch drivers.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (typical, slow, fast)
     - whole run of 686ebc8
     - whole run of 5e63dfb
     - whole run of c62bb76
   * - gain near zero error (of Icp)
     - 1.038 to 1.161, 1.091 to 1.209, 1.018 to 1.125
     - 1.174 to 1.251, 1.231 to 1.276, 1.138 to 1.218
     - 0.843 to 1.064, 0.534 to 0.970, 1.255 to 1.526
   * - linearity, 0.1 to 1.5 ns (%)
     - 14.3, 17.3, 11.2
     - 25.6, 27.5, 22.9
     - 62, 71, 105
   * - up and down slopes apart (uA)
     - 1.36, 2.31, 2.04
     - not a row
     - not a row
   * - dead zone (ps)
     - 0, 0, 0
     - 0, 0, 0
     - 60, 100, 40
   * - x settled after a step of out (ns)
     - 12.7, 16.0, 12.9
     - 7.5, 10.3, 5.9
     - 12.7, 13.3, 5.8
   * - x off out during the sweep (mV)
     - 36, 24, 43
     - 142, 109, 179
     - 101 to 145
   * - lock, worst of four windows (ppm)
     - 18.95, 7.87, 17.39
     - 16.25, 14.37, 25.69
     - 14.30, 31.24, 8.67
   * - largest tone beyond 2 MHz (dBc)
     - -43.1, -38.1, -41.8
     - -41.6, -36.5, -41.7
     - -39.6, -33.2, -38.3
   * - reference spur (dBc)
     - -58.4, -60.6, -56.8
     - not a row
     - not a row

The replicas hold x within 24 to 43 mV of out during the sweep, against
109 to 179 mV before, and the pulsed up and down slopes agree within 1.4 to
2.3 uA, so pulse_mismatch is met at every corner. The gain near zero error
fell from 1.22 to 1.28 to 1.13 to 1.21 at its worst, and the linearity
error from 23 to 28 % to 11 to 17 %, but both rows are still missed. The
worst case is at out 0.90 V, where the down side's switches keep the least
overdrive, and the follower's own offset holds x 11 to 19 mV below out at
0.60 and 0.90 V, so the later side's drain still moves when it is switched
to out (failure note "Pump: steering switch off before the output switch
is on"). pulse_step_settle is missed as well. x follows the step within
about 7 ns, but each later zero-error pulse kicks it by some 10 mV, as wide
as the settling band, through the replicas' drains and the stronger
drivers. At slow it does not settle within the 16 ns record.

A fourth run drives the loop filter at ctrim 3 instead of a held out, with
vctrl loaded by the ramp and window comparators and 0.25 pF for the
oscillator's port, at trim 32 and offset code 3. Leads of 0.93, 1.18 and
1.43 ns are held for eight cycles each, and the charge per cycle over the
last four gives 68.7, 60.9 and 81.7 uA per ns at typical, slow and fast,
0.723, 0.750 and 0.718 of the held slope at 0.60 V (row pulse_lock_gain, at
least 0.85, runs of 9e382b5). Held for 24 cycles a lead, the reading rises to
0.744 and 0.796 at typical and slow, because C1 still integrates the net
charge. Each up pulse moves out on C2, and the capacitance inside the up
side that rides with out takes charge that reaches the filter only in later
cycles (design review R24).

7.6 Jitter estimate
-------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the random jitter is an estimate from .noise runs, the
modulator's shaped quantization and an impulse-sensitivity run of the
oscillator (section 7.7), integrated from 10 kHz to 62.5 MHz. The model's pump
follows DC curves of the extracted pump measured from 0.10 to 1.10 V, where
the pump node swings in lock, and adds the charge that the switches move
beyond them, from a pulse run of the PFD and pump into the filter at the trim
and lock voltage that most channels use, with the leads taken in turn either
side of the zero lead so that the pump node's mean stays at the lock voltage.
In the locked settling run, run again with the pump's output current saved
(``make pump-in-lock``), the charge per cycle rises by 46.9, 40.8 and
68.4 uA per ns of lead at typical, slow and fast, against 46.2, 39.5 and
66.8 uA from that pulse run and 89.4, 77.9 and 121.3 uA with the pump's
output held (build/pumpfit/CORNER, commit 7147b59). Within the cycle of its
lead the pump thus moves about half the charge of its DC current for each
unit of phase error, because
each pulse moves its output by some 0.2 V and the mirror drains take part of
the charge (design review C12).

A lead also leaves charge for the next few cycles, which the per-cycle
reading misses and the loop sees near its crossover. The model bench
therefore runs the PFD and pump into the filter once more with the lead swept
by 0.2 ns at fref/64 (1.95 MHz) about the zero lead, and takes the charge per
unit lead at that frequency. It is 0.71, 0.76 and 0.71 of the pump's DC
current at typical, slow and fast, lagging the lead by 2.5, 4.7 and 2.4 deg,
and 0.71, 0.76 and 0.70 of the slope with the output held. The model's charge
table gets a straight line through the zero lead that brings its slope to
that gain, so its time-domain runs and the linear loop both take it.

The linear loop (phase margin, crossover and every line of the estimate but
folding) runs each channel at the band, trim and lock point that the logic's
cold start sets, with the gain read from the parabola through the three
nearest points of the tuning curve, the tone run's gain and lag, the window
and ramp comparators' 0.088 pF on vctrl in C3, and half a reference period
of delay for the PFD's sampling. The calibration trims Icp for the DC
current, so the loop crosses over at 1.35 to 1.56 MHz at typical, 1.34 to
1.61 MHz at slow and 1.39 to 1.64 MHz at fast, instead of the plan's
2.0 MHz, with a least phase margin of 50.19, 44.93 and 50.02 deg. The lines
of the estimate at each corner, on the channel with the largest sum, are
given below in ps rms against the budget of each line (model bench,
extracted pump, whole run of 252daf3). The budget
of the sum is the limit of the row jitter.

==========  ===========  =======  =======  =======
Line        Budget (ps)  Typical  Slow     Fast
==========  ===========  =======  =======  =======
modulator   1.20         0.548    0.498    0.616
folding     0.30         0.310    0.447    0.856
pump        0.40         1.258    1.353    1.173
filter      0.30         0.215    0.252    0.158
divider     0.15         0.004    0.007    0.002
oscillator  0.15         0.110    0.146    0.072
reference   0.15         0.106    0.110    0.109
sum         1.50         1.431    1.541    1.591
==========  ===========  =======  =======  =======

The pump line includes the noise of the offset sink, which conducts all the
time, beside the flicker noise of the pump, and the PFD's edge noise. It is
referred to phase through the pump's gain at crossover. The folding line is
the modulator's noise folded through the curvature of the pump's charge
against phase error, taken as the root of the difference of squares between
the model's phase record and the linear modulator estimate. The sum meets
the row jitter at typical and misses it at slow and fast, and misses its
stretch limit of 1.0 ps at every corner. The pump line is over its budget at
every corner, and the folding line at every corner, most at fast. The model
bench gives a largest fractional spur of -49.90, -49.82 and -52.38 dBc, on
3.2525 GHz at 2.50 MHz, and no cold-start failure at typical, slow and fast.

The phase margin at slow misses its row. There R1 and R2 are 12 % up while
most of C2 and C3 is the pump's output, the oscillator's port and the
comparators, which ctrim does not trim, and the pump lags most. A filter
re-placed over C2, R2 and C3 without more transimpedance from the pump node
to vctrl at 125 MHz at any corner gives at most 45.5 deg, and 50 deg needs
4.6 dB more, which the reference spur does not leave (failure note "Model:
phase margin taken at the pump's in-cycle gain"). Trims that set every
channel's loop gain exactly to nominal would give 52.47, 46.88 and
53.25 deg at typical, slow and fast (the model bench's margins in the whole
run of faea60d), so the trim's reading error alone does not account for the
miss.

7.7 Oscillator phase noise
--------------------------

The oscillator line of the jitter estimate comes from an impulse-sensitivity
run that the model bench makes at each corner, beside its pulse run and the
model's build (scripts/isf.py). The oscillator is set to the band and lock
voltage of the 3.30 GHz channel, biased from the bias block and loaded by
qdiv and div23_cml, whose outputs carry the input capacitance of the next
stages. One transient at 200 steps a cycle injects 32 charge kicks of 10 fC,
alternately into tank_p and tank_n, 5 cycles apart and each 1/32 cycle later
in its own cycle than the one before. The phase step that a kick leaves is
taken from straight-line fits to the zero crossings of the tank voltage on
either side of it. This gives the sensitivity of each node at 16 phases, to
which a Fourier series of five harmonics is fitted. A 50 uA step of the tail
current after the last kick gives the frequency pushing.

.noise is then run at eight bias points of one cycle, with the tank and base
nodes held at their voltages in the transient, so every device's noise
reaches the tank as current in the holding sources. The noise at the carrier
is weighted by each node's sensitivity, and its mean square over the cycle
gives the white part (Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators", IEEE Journal of Solid-State Circuits, February
1998). The flicker excess below the carrier enters through the mean of
the weighted current, which is the upconversion through the dc value of the
sensitivity. For the tail and the bias block that feeds it this mean is a
small difference of large terms, so their flicker goes through the measured
pushing instead. The varactor wells are left free, and their bias noise is
taken as frequency noise, with each varactor pair given the share of the
measured local gain that its gate width has of the total.

The results are given below at each corner (model bench, extracted pump, every
other block a schematic, build/isf_model_typical and build/isf_model_fast at
commit 8a9f6d8, build/isf_model_slow2 at commit c0ea79d). The sensitivity is
normalized to the differential tank charge (amplitude over the square of the
angular frequency times the coil's inductance), so one node reads about half
of the differential value. Each source is given in dBc/Hz at 1 MHz from the
carrier.

===================================  ===============  ===============  ===============
Quantity                             Typical          Slow             Fast
===================================  ===============  ===============  ===============
band, lock voltage                   19, 0.589 V      28, 0.537 V      8, 0.715 V
tail pushing (MHz/mA)                0.78             1.05             -0.08
sensitivity of tank_p, rms           0.371            0.374            0.369
sensitivity of tank_p, mean          0.001            0.002            0.002
flicker corner (kHz)                 293              565              3
tail and bias block                  -121.2           -119.0           -125.3
coil                                 -126.1           -122.9           -129.1
varactor bias                        -127.8           -124.8           -130.3
varactors                            -133.9           -131.0           -137.0
pair and base bias                   -137.9           -128.7           -142.9
followers, bank and loads            -131.8           -130.3           -133.8
sum, kick run                        -118.9           -116.2           -122.4
expression                           -122.8           -116.3           -128.3
===================================  ===============  ===============  ===============

The expression is the one used before, with a sinusoidal tank, the coil's
series loss at the corner's temperature, the measured amplitude and a noise
factor of 2. It is still printed as oscillator_expression_dbc beside
oscillator_ssb_dbc. The jitter lines that change are given below in ps rms,
with the expression (whole run of 686ebc8) and with the kick run (the runs
above). Every other line is unchanged.

===============================  =======  =======  =======
Line                             Typical  Slow     Fast
===============================  =======  =======  =======
oscillator, expression           0.056    0.124    0.030
oscillator, kick run             0.083    0.116    0.058
sum, expression                  1.351    1.375    1.382
sum, kick run                    1.353    1.375    1.383
===============================  =======  =======  =======

The kick run puts the oscillator 3.9 dB above the expression at 1 MHz at
typical and 5.9 dB above it at fast, and level with it at slow, where the
amplitude is smallest (0.37 V against 0.60 V at typical). The tail and the
bias block that feeds it lead at every corner. At fast, where the flicker
corner lies below the lowest offset, their noise alone is 3.8 dB above the
coil's, more than the noise factor of 2 allows for every active device
together. At typical and slow the tail's pushing adds flicker below corners of
293 and 565 kHz. At slow the kick run's curve falls below the expression's
above its corner, so the oscillator line there is lower than before. The line
stays within its 0.15 ps budget at every corner, the sum moves by at most
0.002 ps, and the row jitter stays met at every corner.

The estimate takes each bias point as frozen, and each device as one source
whose sign at the two nodes holds over the cycle. The varactors' shares of the
gain follow their gate widths rather than a measurement. The fits reach 4.6
cycles past each kick, so a slower response of the bias network is not in the
sensitivity. The model bench took 882, 862 and 864 s of CPU at typical, slow
and fast, against 611 s at typical without the kick and noise runs
(build/isf_base_typical, commit 368e660), so these runs cost up to about 270 s
of CPU, over the 3 minutes that they aim at. They run beside the pulse run and
the model's build, and the bench took 875 s of wall time at typical against
920 s before. A rerun at typical at commit c0ea79d (build/isf_model_typical2)
gave the same figures to the digits shown on a less loaded machine, with 731 s
of CPU and 622 s of wall time.

In the whole runs of cde122d and 5752b0f the kick run starts from the balanced operating
point with a current kick (failure note "Oscillator decks: no operating point
at slow with the tank kicked by .ic") and gives -118.3, -115.7 and
-122.0 dBc/Hz at 1 MHz at typical, slow and fast, and the oscillator lines of
section 7.6.

8 Plots
=======

The layout plots below are drawn from the pump's layout of 686ebc8
(layout/plot.py) and from the routed logic of the flow run in section 6.12
(flow/layout_png.py). The tuning curves, the pump curves, the pulsed pump
curves and the lock transient come from the typical corner of the whole run
of 5752b0f (scripts/plots.py), and the phase noise by source from the typical
model bench run of the same whole run (model/noise_plot.py), at the pump's
gain at crossover.

.. figure:: plots/cp_layout.png
   :width: 40 %

   The drawn charge pump, 176.0 x 458.9 um, with the cap_cmim capacitors at
   the top and the bias, trim DAC and control logic at the bottom.

.. figure:: img/logic_layout.png
   :width: 60 %

   The logic after detailed routing in the stock flow, 12,386 cells on a
   476,509 um2 core.

.. figure:: img/tuning_curves.png
   :width: 80 %

   Oscillator frequency against vctrl for all 32 bands (vco bench). The
   shaded strip is the output range of 3.20 to 3.36 GHz.

.. figure:: img/pump_curves.png
   :width: 80 %

   Up and down currents of the compensated pump at trims 0, 32 and 63, and
   their difference, over 0.30 to 0.90 V (cp bench).

.. figure:: img/pulsed_curves.png
   :width: 80 %

   Pulsed pump curves. Net charge per reference cycle of the PFD and the
   extracted pump against phase error at out 0.30, 0.60 and 0.90 V, and its
   departure from a straight line fitted beyond 0.5 ns (pulse bench).

.. figure:: img/lock_transient.png
   :width: 80 %

   Pump output and vctrl in the settling run on the 3.30 GHz channel, from a
   0.2 ns phase error (loop bench).

.. figure:: img/phase_noise_sources.png
   :width: 80 %

   Phase noise of the oscillator by source and their sum, an estimate
   (model bench, 3.320 GHz).

9 Not met
=========

The rows below miss their limit in the whole run of 5752b0f. Each stands in
``signoff/pending`` with its best figure. Figures are given at typical, slow
and fast.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Row
     - Best figure
     - Reason
   * - kvco_min
     - 50.5, 40.2, 47.3 MHz/V against at least 60 (vco bench on the bias
       block, schematic)
     - The gain follows the cube of frequency across the bank (1.6 from
       band 0 to 31), and more varactor breaks the port row. Well taps
       that follow the PMOS threshold gave 58.3, 50.1 and 63.9 MHz/V and
       57.8 MHz/V at slow and cold, where the fixed taps give 21.3, but the
       loop and model benches found no operating point for that oscillator
       at slow, so it was taken back. With a start that holds in every band
       they were tried again, and in the closed loop the multiplier's noise
       on the varactor wells raised the oscillator's line by 5.5 dB at
       1 MHz, so they were taken back again.
   * - cport
     - 0.334, 0.310, 0.357 pF in band 31 against at most 0.3 (vco bench,
       schematic)
     - The largest port capacitance over 0.30 to 0.90 V. At 0.6 V it is
       0.20 to 0.28 pF. Meeting this row and kvco_min together needs about
       1.3 times the gain per unit of port capacitance.
   * - pulse_gain_high
     - 1.161, 1.206, 1.125 of Icp against at most 1.05 (pulse bench,
       extracted pump)
     - Near the ends of the range a steering switch still turns off before
       its output switch conducts, and the mirror charges its drain in the
       gap (failure note "Pump: steering switch off before the output switch
       is on").
   * - pulse_linearity
     - 14.3, 17.3, 11.3 % against at most 5 % (pulse bench, extracted pump)
     - The same switching gap as pulse_gain_high. The pulsed up and down
       slopes agree within 1.4 to 2.2 uA (pulse_mismatch, met).
   * - pulse_step_settle
     - 12.65, 16.0 (the whole record), 12.85 ns against at most 8 ns (pulse
       bench, extracted pump)
     - Each pulse kicks x by some 10 mV, as wide as the settling band,
       through the replicas' drains and the stronger drivers.
   * - ref_spur
     - -58.4 dBc at fast against at most -60, met at typical and slow
       (-60.5 and -62.1 dBc) (loop bench, extracted pump)
     - The offset sink conducts all the time, so the up pulse that
       balances it saws the pump node each cycle (section 7.4). A windowed
       sink was tried and left out, because its charge moved by -33 to
       +39 % over the corners.
   * - jitter
     - 1.541, 1.591 ps at slow and fast against at most 1.5, met at typical
       (1.431 ps) (model bench, estimate)
     - The pump's noise line, referred through its gain at crossover, is
       1.26, 1.35 and 1.17 ps against its budget of 0.40 ps, and the folding
       line 0.31, 0.45 and 0.86 ps against 0.30 ps (section 7.6). A pump
       that keeps its charge when its output moves would close both.
   * - phase_margin
     - 44.93 deg at slow (3.2475 GHz) against at least 50, met at typical
       and fast by 0.2 deg (50.19 and 50.02 deg) (model bench, linear loop
       at the logic's trims)
     - The pump gives 0.71 to 0.76 of its DC current at crossover and lags
       2.4 to 4.7 deg, most at slow, where R1 and R2 are 12 % up while most
       of C2 and C3 is the pump's output, the oscillator's port and the
       comparators, which ctrim does not trim. A filter placed again over
       C2, R2 and C3 at no more reference transimpedance gives at most
       45.5 deg; 50 deg needs 4.6 dB more, which ref_spur does not leave.
       Without the pump's lag the margin at slow would be 49.6 deg, and a
       higher gain at crossover lowers it (38.0 deg at the held slope).
       Exact trims would give 46.88 deg at slow.
   * - loop_fc_low
     - 1.345, 1.340, 1.390 MHz against at least 1.8 (model bench, same
       loop)
     - The logic trims the pump's DC current for 100 uA times 80 MHz/V,
       and at crossover the pump gives 0.71 to 0.76 of it. A trim aimed at
       the gain in lock needs about 1.35 times the current, past the
       largest trim on the flattest channels.
   * - pump_lock_gain
     - 0.708, 0.756, 0.698 of the slope with the output held, against at
       least 0.85 (model bench, tone run)
     - Each up pulse moves the pump output some 0.2 V on C2, and the
       capacitance inside the up side that rides out during the pulse takes
       charge that reaches the filter only over later cycles (design review
       R24).
   * - trim_gain_error
     - 11.52, 10.81, 16.23 % against at most 5 (model bench, the logic's
       cold-start settings of the whole run of faea60d)
     - The logic reads the gain from the parabola through three tap counts
       0.15 V apart, so a curve that is not a parabola between the taps
       and a one-edge count error times the bend term leave the trim off
       (design review R27).
   * - step_gain_error
     - 18.84 % against at most 5 (logic bench, temperature ramps on the
       typical and slow fits, 7362c51)
     - A band step measures the gain again, so what is left is the tap
       reading's own error, as for trim_gain_error, larger on the cold
       curves. Keeping the trim on a step gave 24.3 %.
   * - pulse_lock_gain
     - 0.723, 0.750, 0.718 of the held slope against at least 0.85 (pulse
       bench, lock run into the filter)
     - The same charge sharing in the up side as pump_lock_gain (design
       review R24).
   * - pump_noise_up
     - 32.45, 30.63, 34.43 pA/rtHz at 100 kHz against at most 12 (cp
       bench, extracted pump)
     - The mirrors share the bias chain, whose noise cancels only while
       both sides conduct (design review R25).
   * - pump_noise_idle
     - 4.413, 4.133, 4.687 pA/rtHz at 100 kHz against at most 2.5 (cp
       bench, extracted pump)
     - The offset sink conducts all the time and carries the bias chain's
       noise (design review R25).

The stretch rows, which gate nothing, are missed as well. The systematic
pump mismatch reaches 1.057 uA at fast against 1 uA (cp bench, extracted
pump), and the jitter estimate 1.431, 1.541 and 1.591 ps at typical, slow
and fast against 1.0 ps (model bench).

The parts below are not built or not finished. Each stands in
``signoff/pending`` under the name given.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - State
   * - model_fit_gaps
     - The model's pump has no memory of earlier leads. Its charge table is
       the swung pulse run's in-cycle charge plus a straight line through the
       zero lead that brings its slope to the tone run's gain at fref/64,
       scaled at one trim and lock voltage; the tone's lag enters the linear
       loop but not the time-domain runs, and the loop bench's model step
       still takes the swung run's table alone.
   * - crossing_pulse_mismatch
     - At the fast-and-hot low-supply crossing the pulsed up and down
       slopes of the pump differ by 4.24 uA against at most 4 ("stiquad
       crossing runs", section 5). At each end of the range the side whose
       mirror has the least headroom gives less charge under pulses, the
       switching gap of pulse_gain_high and pulse_linearity.
   * - bench_bias
     - The mmd bench biases its divider cell from a 20 uA mirror, where the
       bias block gives 19.9, 24.5 and 17.9 uA at typical, slow and fast.
       With the bias block the bench, which starts from zero because the
       TSPC nodes have no operating point, found the block still starting
       after 20 ns.
   * - vctrl_load
     - vwatch and rampcmp load vctrl with 0.088 pF. The model bench adds it
       to C3 in its fit, pulse runs and linear loop, but the filter design
       and the loop bench's model step leave it out.
   * - crossing_model
     - The model bench at slow_cold and fast_hot_low locks every channel
       from the cold start, but misses phase_margin (42.81 and 47.37 deg),
       jitter (1.867 and 1.600 ps), loop_fc_low and trim_gain_error, and
       pump_lock_gain at fast_hot_low ("stiquad crossing runs", section 8).
   * - clkbuf_vce
     - On the bias block's 24.5 uA at slow the clock buffer's input pair
       conducts at 0.369 V of Vce, under the 0.4 V of the npn13G2 model's
       range. Shorter collector loads cured it, but no start of the
       oscillator decks was found that holds in every band with both the
       shorter and the present loads, so the present loads stay.
   * - crossing_loop_tone
     - The loop bench at slow_cold misses lock (22.62 ppm) and loop_tone
       (-35.2 dBc), and at fast_hot_low pump_node_low (0.273 V at trim 63)
       and model_agreement (24.32 %) ("stiquad crossing runs", section 6).
   * - watch_taps
     - With the lock point at a watch tap and trim 63 the pump node leaves
       0.30 to 0.90 V at every corner (7.3), and the high tap at fast has
       no bench figure (design review R28).
   * - ci_time
     - ``.ci/run`` took 3967 s (66.1 minutes) on 8 cores in the whole run of
       252daf3 and 3778 s (63.0 minutes) in that of faea60d, against the
       30 minutes that CI aims at (README, section 4).
