stiquad loop transistor cycles
* ----------------------------------------------------------------------------
* cycles.sp  whole transistor loop, ten reference cycles from lock
* ----------------------------------------------------------------------------

* ============================================================================
* Run settings, written by scripts/loop_bench.py from the settling run
* ============================================================================

.param band    = 17
.param trim    = 0
.param ctrim   = 3
.param offset  = 0
.param vbase   = 1.6
.param tref    = 1
.param thold   = 1
.param tstop   = 15n
.param tmax    = 10p
.param n_int   = 26
.param x_frac  = 3276

.func bit(word, index) {floor(word / pow(2, index)) - 2 * floor(word / pow(2, index + 1))}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ============================================================================
* Models and cells
* ============================================================================

.include header.spice
.include cells.spice
.include stdcells.spice
.include root/analog/mmd.sp
.include root/analog/stiquad.sp
.include root/benches/lib/logic_cosim.sp

* ============================================================================
* Supplies
* ============================================================================

vdd     vdd     0       {vdd}
vcc     vcc     0       {vcc}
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

* The PFD is held in reset until 1 ns before the first reference edge, so
* the run starts with no pump pulse whatever state the flops solved to.
vhold   holdsrc 0       pwl(0 {vdd} {thold} {vdd} {thold + 50p} 0)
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
+       p3 p2 p1 p0 fb slip ramp_hi vctrl_low vctrl_high iplus qplus iminus qminus vcc vdd 0 stiquad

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
* Start and run
* ============================================================================

* Every node but the divider's starts from start.sp, and one base of the
* tank 50 mV off its operating point so that the oscillator starts at once.
.include start.ic
.ic v(xtop.xvco.base_p)={vbase}

* The TSPC cells and the retime flop have no unique DC state, so they are
* held low through the operating point, and fb high, where the retime
* output leaves it.
.ic v(xtop.xmmd.xdiv1.xa)=0 v(xtop.xmmd.xdiv1.qab)=0 v(xtop.xmmd.xdiv1.na1)=0
+   v(xtop.xmmd.xdiv1.qmb)=0 v(xtop.xmmd.xdiv1.pb)=0 v(xtop.xmmd.xdiv1.pa1)=0
+   v(xtop.xmmd.xdiv1.pa2)=0 v(xtop.xmmd.xdiv1.ya)=0 v(xtop.xmmd.xdiv1.na2)=0
+   v(xtop.xmmd.xdiv1.na3)=0 v(xtop.xmmd.xdiv1.xm)=0 v(xtop.xmmd.xdiv1.nm1)=0
+   v(xtop.xmmd.xdiv1.a)=0 v(xtop.xmmd.xdiv1.pm1)=0 v(xtop.xmmd.xdiv1.ym)=0
+   v(xtop.xmmd.xdiv1.nm2)=0 v(xtop.xmmd.xdiv1.nm3)=0
.ic v(xtop.xmmd.xdiv2.xa)=0 v(xtop.xmmd.xdiv2.qab)=0 v(xtop.xmmd.xdiv2.na1)=0
+   v(xtop.xmmd.xdiv2.qmb)=0 v(xtop.xmmd.xdiv2.pb)=0 v(xtop.xmmd.xdiv2.pa1)=0
+   v(xtop.xmmd.xdiv2.pa2)=0 v(xtop.xmmd.xdiv2.ya)=0 v(xtop.xmmd.xdiv2.na2)=0
+   v(xtop.xmmd.xdiv2.na3)=0 v(xtop.xmmd.xdiv2.xm)=0 v(xtop.xmmd.xdiv2.nm1)=0
+   v(xtop.xmmd.xdiv2.a)=0 v(xtop.xmmd.xdiv2.pm1)=0 v(xtop.xmmd.xdiv2.ym)=0
+   v(xtop.xmmd.xdiv2.nm2)=0 v(xtop.xmmd.xdiv2.nm3)=0
.ic v(xtop.xmmd.xdiv3.xa)=0 v(xtop.xmmd.xdiv3.qab)=0 v(xtop.xmmd.xdiv3.na1)=0
+   v(xtop.xmmd.xdiv3.qmb)=0 v(xtop.xmmd.xdiv3.pb)=0 v(xtop.xmmd.xdiv3.pa1)=0
+   v(xtop.xmmd.xdiv3.pa2)=0 v(xtop.xmmd.xdiv3.ya)=0 v(xtop.xmmd.xdiv3.na2)=0
+   v(xtop.xmmd.xdiv3.na3)=0 v(xtop.xmmd.xdiv3.xm)=0 v(xtop.xmmd.xdiv3.nm1)=0
+   v(xtop.xmmd.xdiv3.a)=0 v(xtop.xmmd.xdiv3.pm1)=0 v(xtop.xmmd.xdiv3.ym)=0
+   v(xtop.xmmd.xdiv3.nm2)=0 v(xtop.xmmd.xdiv3.nm3)=0
.ic v(xtop.xmmd.xret.x)=0 v(xtop.xmmd.xret.p1)=0 v(xtop.xmmd.xret.y)=0 v(xtop.xmmd.xret.n2)=0
+   v(xtop.xmmd.xret.qb)=0 v(xtop.xmmd.xret.n3)=0
.ic v(xtop.xmmd.clk1)=0 v(xtop.xmmd.clk2)=0 v(xtop.xmmd.clk3)=0 v(xtop.xmmd.clk4)=0
+   v(xtop.xmmd.mod1)=0 v(xtop.xmmd.mod2)=0 v(xtop.xmmd.mod3)=0 v(fb)={vdd}

* xtrtol restores the default truncation limit that the co-simulated logic
* would cut to 1. On one typical deck it halved the CPU time and moved the
* divider edges by at most 50 ps over the ten cycles.
.options method=trap xtrtol=7

.control
set wr_vecnames
set wr_singlescale
save v(xtop.vp) v(xtop.vn) v(xtop.vctrl) v(xtop.xloop.cpout) v(fb) v(ref) v(p3) v(p2) v(p1) v(p0) v(vdd) v(vcc) vdd#branch vcc#branch
tran $&tmax $&tstop 0 $&tmax
let osc = v(xtop.vp) - v(xtop.vn)
let pdd = -v(vdd) * i(vdd)
let pcc = -v(vcc) * i(vcc)
wrdata cycles.txt osc v(xtop.vctrl) v(xtop.xloop.cpout) v(fb) v(ref) v(p3) v(p2) v(p1) v(p0) pdd pcc
rusage time
.endc

.end
