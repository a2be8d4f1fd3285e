stiquad loop start state
* ----------------------------------------------------------------------------
* start.sp  operating point of the loop without its divider
* ----------------------------------------------------------------------------

* ============================================================================
* Run settings, written by scripts/loop_bench.py from the settling run
* ============================================================================

.param band    = 17
.param trim    = 0
.param ctrim   = 3
.param offset  = 0
.param vpreset = 0.5
.param tref    = 1
.param n_int   = 26
.param x_frac  = 3276
.param power   = 0

.func bit(word, index) {floor(word / pow(2, index)) - 2 * floor(word / pow(2, index + 1))}

* ============================================================================
* Models and cells
* ============================================================================

.include header.spice
.include cells.spice
.include stdcells.spice
.include root/analog/stiquad.sp
.include root/benches/lib/logic_cosim.sp

* ============================================================================
* Supplies
* ============================================================================

vdd     vdd     0       {vdd}
vcc     vcc     0       pwl(0 {vcc * (1 - power)} 1n {vcc})
vbench  vddb    0       {vdd}

* ============================================================================
* Reference through a kit buffer
* ============================================================================

vref    refsrc  0       pulse(0 {vdd} {tref} 30p 30p {4n - 30p} 8n)
xrefbuf ref     refsrc  vddb    0       sg13g2_buf_4

* ============================================================================
* Logic
* ============================================================================

vrst    rst     0       pulse({vdd} 0 1n 50p 50p 1 2)
xlogic  ref fb rst p3 p2 p1 p0 vdd 0 loop_logic x_frac={x_frac} n_int={n_int}

* PFD held in reset, as cycles.sp holds it until the reference starts
vhold   holdsrc 0       {vdd}
xhold   hold    holdsrc vddb    0       sg13g2_buf_2

* ============================================================================
* The IP
* ============================================================================

vband4  band4   0       {vdd * bit(band, 4)}
vband3  band3   0       {vdd * bit(band, 3)}
vband2  band2   0       {vdd * bit(band, 2)}
vband1  band1   0       {vdd * bit(band, 1)}
vband0  band0   0       {vdd * bit(band, 0)}
vtrim5  trim5   0       {vdd * bit(trim, 5)}
vtrim4  trim4   0       {vdd * bit(trim, 4)}
vtrim3  trim3   0       {vdd * bit(trim, 3)}
vtrim2  trim2   0       {vdd * bit(trim, 2)}
vtrim1  trim1   0       {vdd * bit(trim, 1)}
vtrim0  trim0   0       {vdd * bit(trim, 0)}
voff1   offset1 0       {vdd * bit(offset, 1)}
voff0   offset0 0       {vdd * bit(offset, 0)}
vctrim2 ctrim2  0       {vdd * bit(ctrim, 2)}
vctrim1 ctrim1  0       {vdd * bit(ctrim, 1)}
vctrim0 ctrim0  0       {vdd * bit(ctrim, 0)}

xtop    ref vdd band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0
+       offset1 offset0 0 0 0 0 ctrim2 ctrim1 ctrim0 hold
+       p3 p2 p1 p0 fb slip ramp_hi vctrl_low vctrl_high iplus qplus iminus qminus vcc vdd 0 stiquad_open

* ADC clock loads and the logic inputs
cli     iplus   0       150f
clq     qplus   0       150f
clib    iminus  0       150f
clqb    qminus  0       150f
cslip   slip    0       5f
cramp   ramp_hi 0       5f
clow    vctrl_low  0    5f
chigh   vctrl_high 0    5f

* ============================================================================
* The IP without its divider
* ============================================================================

* The TSPC cells have no unique DC state, so the operating point is solved
* with the divider cut after its CML cell and converter, fb held low and the
* pump output and filter held at the preset. The instance names are those
* of stiquad and mmd, so the state written below holds the same nodes in
* cycles.sp.
.subckt stiquad_open ref en band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 cal_up frc frc_sel1 frc_sel0
+ ctrim2 ctrim1 ctrim0 pfd_hold p3 p2 p1 p0 fb slip ramp_hi vctrl_low vctrl_high
+ iplus qplus iminus qminus vcc vdd vss
xloop    ref en trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 cal_up
+        frc frc_sel1 frc_sel0 ctrim2 ctrim1 ctrim0 pfd_hold fb slip ramp_hi
+        vctrl_low vctrl_high vctrl ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vdd vss stiquad_loop_held
xvco     vctrl band4 band3 band2 band1 band0 en ib_vco vp vn vcc vdd vss vco
xqdiv    vp vn ib_qdiv ip in qp qn vcc vss qdiv
xbufi    ip in ib_buf0 iplus iminus vcc vss clkbuf
xbufq    qp qn ib_buf1 qplus qminus vcc vss clkbuf
xmmd     vp vn p3 p2 p1 p0 ib_div fb vcc vdd vss mmd_open
vfb      fb vss 0
.ends stiquad_open

.subckt mmd_open clkp clkn p3 p2 p1 p0 ib out vcc vdd vss
xdiv0    clkp clkn p0 mod1 mod0 c0p c0n ib vcc vdd vss div23_cml
xconv    c0p c0n clk1 vcc vdd vss cml2cmos
vmod1    mod1 vss 0
.ends mmd_open

.subckt stiquad_loop_held ref en trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0
+ cal_up frc frc_sel1 frc_sel0 ctrim2 ctrim1 ctrim0 pfd_hold fb slip ramp_hi
+ vctrl_low vctrl_high vctrl ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vdd vss

xbias    en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd vss bias
xpfd     ref fb pfd_hold up upb dn dnb vdd vss pfd
xlockwin ref up dn slip vdd vss lockwin
xcp      up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 cal_up
+        frc frc_sel1 frc_sel0 vfrc_lo vfrc_mid vfrc_hi ib_cp cpout vdd vss cp
xlpf     cpout vctrl ctrim2 ctrim1 ctrim0 vss lpf
xramp    en vctrl vfrc_hi ramp_hi vdd vss rampcmp
xwatch   en vctrl vctrl_low vctrl_high vdd vss vwatch
vholdcp  cpout vss {vpreset}
vholdvc  vctrl vss {vpreset}

.ends stiquad_loop_held

* ============================================================================
* Operating point
* ============================================================================

* Newton from a flat guess fails in the oscillator core at typical and slow,
* so the point is solved in two runs. With power set, vcc ramps up in 1 ns
* and the state after 2 ns is written out. The next run starts Newton from
* that state, read as nodesets from guess.ns. The beta multiplier also has a
* state with no current, so the solver is pointed at the running one.
.nodeset v(xtop.xloop.xbias.pg)=0.76 v(xtop.xloop.xbias.ng)=0.36 v(xtop.xloop.xbias.ns)=0.12
+ v(xtop.xloop.xbias.sense)=1.18
.include guess.ns
.csparam power = {power}
.options method=trap

.control
if $&power
  tran 5p 2n
  wrnodev power.ic
else
  op
  wrnodev start.ic
end
rusage time
.endc

.end
