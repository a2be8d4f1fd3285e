stiquad loop with blocks swapped in one at a time
* ----------------------------------------------------------------------------
* swap.sp  settling run on behavioural or transistor PFD and pump
* ----------------------------------------------------------------------------

* ============================================================================
* Run settings, written by scripts/loop_bench.py --develop
* ============================================================================

* use_pfd and use_pump swap in that block's transistors. With both set the
* deck is the settling run less the ramp and window comparators.
.param use_pfd  = 0
.param use_pump = 0
.param trim     = 10
.param ctrim    = 3
.param offset   = 2
.param vpreset  = 0.4882
.param cport    = 0.299p
.param tref     = 7.63n
.param thold    = 6.63n
.param tstop    = 3u
.param tmax     = 200p
.param n_int    = 26
.param x_frac   = 3276
.param tdiv     = 250p

.param icp      = {100u * (32 + trim) / 64}
.param ioffset  = {icp * 0.04 * offset}

.func bit(word, index) {floor(word / pow(2, index)) - 2 * floor(word / pow(2, index + 1))}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* ============================================================================
* Models and cells
* ============================================================================

* cp_frozen.sp holds the pump with its compensator outputs held by 1 uF
* for the frozen stage, and nothing otherwise. It is read before cells.spice,
* so its cp replaces the one there.
.include header.spice
.include cp_frozen.sp
.include cells.spice
.include stdcells.spice
.include root/benches/lib/logic_cosim.sp
.include root/benches/lib/settle_cosim.sp
.include fit.sp

* ============================================================================
* Supplies
* ============================================================================

vdd     vdd     0       {vdd}
vbench  vddb    0       {vdd}

* ============================================================================
* Reference, logic and fitted divider
* ============================================================================

vref    refsrc  0       pulse(0 {vdd} {tref} 30p 30p {4n - 30p} 8n)
xrefbuf ref     refsrc  vddb    0       sg13g2_buf_4

vrst    rst     0       pulse({vdd} 0 1n 50p 50p 1 2)
xlogic  ref fb rst 0 0 vcoclk fb watch_low watch_high vdd 0 settle_logic
+       x_frac={x_frac} n_int={n_int} delay={tdiv}

vhold   holdsrc 0       pwl(0 {vdd} {thold} {vdd} {thold + 50p} 0)
xhold   hold    holdsrc vddb    0       sg13g2_buf_2

* ============================================================================
* Phase detector
* ============================================================================

.if (use_pfd == 1)

xpfd    ref fb hold up upb dn dnb vdd 0 pfd
xwin    ref up dn slip vdd 0 lockwin
cslip   slip    0       5f

.else

* two flops with D high, reset 200 ps after both are set or while held
apfdin  [ref fb hold] [ref_d fb_d hold_d] pfd_in
.model pfd_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 20p fall_delay = 20p)
aone    one     pfd_one
.model pfd_one d_pullup
aup     one ref_d NULL rst_d up_d upb_d pfd_flop
adn     one fb_d  NULL rst_d dn_d dnb_d pfd_flop
.model pfd_flop d_dff(clk_delay = 40p set_delay = 40p reset_delay = 40p rise_delay = 20p fall_delay = 20p)
aboth   [up_d dn_d] both_d pfd_and
.model pfd_and d_and(rise_delay = 200p fall_delay = 20p)
arst    [both_d hold_d] rst_d pfd_or
.model pfd_or d_or(rise_delay = 1p fall_delay = 1p)
aout    [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 30p t_fall = 30p)

.endif

* ============================================================================
* Pump
* ============================================================================

.if (use_pump == 1)

vtrim5  trim5   0       {vdd * bit(trim, 5)}
vtrim4  trim4   0       {vdd * bit(trim, 4)}
vtrim3  trim3   0       {vdd * bit(trim, 3)}
vtrim2  trim2   0       {vdd * bit(trim, 2)}
vtrim1  trim1   0       {vdd * bit(trim, 1)}
vtrim0  trim0   0       {vdd * bit(trim, 0)}
voff1   offset1 0       {vdd * bit(offset, 1)}
voff0   offset0 0       {vdd * bit(offset, 0)}

xbias   vdd ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
xcp     up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 0
+       0 0 0 vfrc_lo vfrc_mid vfrc_hi ib_cp cpout vdd 0 cp
xqvco   ib_vco  ib_vco  0 0     npn13G2 Nx=1
xqqdiv  ib_qdiv ib_qdiv 0 0     npn13G2 Nx=1
xqbuf0  ib_buf0 ib_buf0 0 0     npn13G2 Nx=1
xqbuf1  ib_buf1 ib_buf1 0 0     npn13G2 Nx=1
xqdiv   ib_div  ib_div  0 0     npn13G2 Nx=1
.nodeset v(xbias.pg)=0.76 v(xbias.ng)=0.36 v(xbias.ns)=0.12

.else

* the trimmed current in each direction while its input is high
bpump   0       cpout   i = {icp} * (v(up) - v(dn)) / {vdd} - {ioffset}
cup     up      0       30f
cupb    upb     0       30f
cdn     dn      0       30f
cdnb    dnb     0       30f

.endif

* ============================================================================
* Filter and fitted oscillator
* ============================================================================

vctrim2 ctrim2  0       {vdd * bit(ctrim, 2)}
vctrim1 ctrim1  0       {vdd * bit(ctrim, 1)}
vctrim0 ctrim0  0       {vdd * bit(ctrim, 0)}
xlpf    cpout vctrl ctrim2 ctrim1 ctrim0 0 lpf
xosc    vctrl   vcoclk  vco_fit
cport   vctrl   0       {cport}

* ============================================================================
* Start and run
* ============================================================================

.ic v(vctrl)={vpreset} v(cpout)={vpreset}
.options method=trap reltol=1e-3 xtrtol=7

.control
set wr_vecnames
set wr_singlescale
save v(vctrl) v(cpout) v(fb) v(ref)
tran $&tmax $&tstop 0 $&tmax
wrdata settle.txt v(vctrl) v(cpout) v(fb) v(ref)
rusage time
.endc

.end
