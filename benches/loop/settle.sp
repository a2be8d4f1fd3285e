stiquad loop settling run
* ----------------------------------------------------------------------------
* settle.sp  loop core around the fitted oscillator and divider
* ----------------------------------------------------------------------------

* ============================================================================
* Run settings, written by scripts/loop_bench.py from the corner's fit
* ============================================================================

.param trim    = 0
.param ctrim   = 3
.param offset  = 0
.param vpreset = 0.5
.param cport   = 0.3p
.param tref    = 1
.param thold   = 1
.param tstop   = 20n
.param tmax    = 200p
.param n_int   = 26
.param x_frac  = 3276
.param tdiv    = 250p

.func bit(word, index) {floor(word / pow(2, index)) - 2 * floor(word / pow(2, index + 1))}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ============================================================================
* Models and cells
* ============================================================================

.include header.spice
.include cells.spice
.include stdcells.spice
.include root/analog/stiquad.sp
.include root/benches/lib/logic_cosim.sp
.include root/benches/lib/settle_cosim.sp
.include fit.sp

* ============================================================================
* Supplies
* ============================================================================

vdd     vdd     0       {vdd}
vbench  vddb    0       {vdd}

* ============================================================================
* Reference through a kit buffer
* ============================================================================

vref    refsrc  0       pulse(0 {vdd} {tref} 30p 30p {4n - 30p} 8n)
xrefbuf ref     refsrc  vddb    0       sg13g2_buf_4

* ============================================================================
* Logic and fitted divider
* ============================================================================

vrst    rst     0       pulse({vdd} 0 1n 50p 50p 1 2)
xlogic  ref fb rst vctrl_low vctrl_high vcoclk fb watch_low watch_high vdd 0 settle_logic
+       x_frac={x_frac} n_int={n_int} delay={tdiv}

* The PFD is held in reset until 1 ns before the first reference edge, so
* divider edges ahead of the reference start no pump pulse.
vhold   holdsrc 0       pwl(0 {vdd} {thold} {vdd} {thold + 50p} 0)
xhold   hold    holdsrc vddb    0       sg13g2_buf_2

* ============================================================================
* Loop core on transistors
* ============================================================================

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

xloop   ref vdd trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 0
+       0 0 0 ctrim2 ctrim1 ctrim0 hold fb slip ramp_hi vctrl_low vctrl_high vctrl
+       ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vdd 0 stiquad_loop

* bias outputs into the HBT diodes of the blocks they feed
xqvco   ib_vco  ib_vco  0 0     npn13G2 Nx=1
xqqdiv  ib_qdiv ib_qdiv 0 0     npn13G2 Nx=1
xqbuf0  ib_buf0 ib_buf0 0 0     npn13G2 Nx=1
xqbuf1  ib_buf1 ib_buf1 0 0     npn13G2 Nx=1
xqdiv   ib_div  ib_div  0 0     npn13G2 Nx=1
cslip   slip    0       5f
cramp   ramp_hi 0       5f

* ============================================================================
* Fitted oscillator
* ============================================================================

xosc    vctrl   vcoclk  vco_fit
cport   vctrl   0       {cport}

* ============================================================================
* Start and run
* ============================================================================

* The beta multiplier also has a state with no current, so the solver is
* pointed at the running one.
.nodeset v(xloop.xbias.pg)=0.76 v(xloop.xbias.ng)=0.36 v(xloop.xbias.ns)=0.12
.ic v(vctrl)={vpreset} v(xloop.cpout)={vpreset}

* XSPICE instances cut trtol to 1 for the whole circuit, which more than
* doubled the time points. xtrtol restores the default truncation limit.
.options method=trap reltol=1e-3 xtrtol=7

.control
set wr_vecnames
set wr_singlescale
save v(vctrl) v(xloop.cpout) v(fb) v(ref) v(slip) v(watch_low) v(watch_high) v(xloop.xcp.vcp) v(xloop.xcp.vcn)
tran $&tmax $&tstop 0 $&tmax
wrdata settle.txt v(vctrl) v(xloop.cpout) v(fb) v(ref) v(slip) v(watch_low) v(watch_high)
+ v(xloop.xcp.vcp) v(xloop.xcp.vcn)
rusage time
.endc

.end
