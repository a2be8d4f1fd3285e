stiquad loop oscillator fit
* ----------------------------------------------------------------------------
* vco.sp  one band at stepped control voltages, loaded as in the loop
* ----------------------------------------------------------------------------

* ============================================================================
* Run settings, written by scripts/loop_bench.py
* ============================================================================

* The first level holds while the tank starts and is not measured. Each
* level lasts one span, and the run stops after steps spans.
.param band  = 17
.param steps = 2
.param span  = 8n
.param tmax  = 6p
.param l0 = 0.6  l1 = 0.5  l2 = 0.5  l3 = 0.5  l4 = 0.5
.param l5 = 0.5  l6 = 0.5  l7 = 0.5  l8 = 0.5

.func bit(word, index) {floor(word / pow(2, index)) - 2 * floor(word / pow(2, index + 1))}
.csparam tstop = {steps * span}
.csparam tmax  = {tmax}

* ============================================================================
* Models and cells
* ============================================================================

.include header.spice
.include cells.spice

* ============================================================================
* Supplies and control voltage
* ============================================================================

vdd     vdd     0       {vdd}
vcc     vcc     0       {vcc}

vtune   tune    0       pwl(0 {l0} {span - 20p} {l0} {span} {l1} {2 * span - 20p} {l1}
+                           {2 * span} {l2} {3 * span - 20p} {l2} {3 * span} {l3} {4 * span - 20p} {l3}
+                           {4 * span} {l4} {5 * span - 20p} {l4} {5 * span} {l5} {6 * span - 20p} {l5}
+                           {6 * span} {l6} {7 * span - 20p} {l6} {7 * span} {l7} {8 * span - 20p} {l7}
+                           {8 * span} {l8} {9 * span} {l8})
rtune   tune    vctrl   1k

* ============================================================================
* Oscillator and its loads
* ============================================================================

vband4  band4   0       {vdd * bit(band, 4)}
vband3  band3   0       {vdd * bit(band, 3)}
vband2  band2   0       {vdd * bit(band, 2)}
vband1  band1   0       {vdd * bit(band, 1)}
vband0  band0   0       {vdd * bit(band, 0)}

xbias   vdd ibcp ibvco ibqdiv ibbuf0 ibbuf1 ibdiv vlo vmid vhi vdd 0 bias
xvco    vctrl band4 band3 band2 band1 band0 vdd ibvco vp vn vcc vdd 0 vco
xqdiv   vp vn ibqdiv ip in qp qn vcc 0 qdiv
xcml    vp vn 0 vdd modout dp dn ibdiv vcc vdd 0 div23_cml
xbuf0   ip in ibbuf0 ipo ino vcc 0 clkbuf
xbuf1   qp qn ibbuf1 qpo qno vcc 0 clkbuf
vcp     ibcp    0       0.6

* ============================================================================
* Run
* ============================================================================

* The beta multiplier also has a state with no current, so the solver is
* pointed at the running one.
.nodeset v(xbias.pg)=0.76 v(xbias.ng)=0.36 v(xbias.ns)=0.12
* The tank starts from its balanced operating point and gets one differential
* kick of 0.16 pC. With the bases set apart by .ic the operating point failed
* at the slow corner in up to half of the bands. The balanced point failed in
* every band at fast until noopiter sent the solver straight to gmin stepping.
istart  xvco.tank_n xvco.tank_p pulse(0 2m 20p 10p 10p 70p 1)
.options method=trap noopiter

.control
set wr_vecnames
set wr_singlescale
save v(vp) v(vn) vtune#branch
tran $&tmax $&tstop 0 $&tmax
let osc = v(vp) - v(vn)
wrdata vco.txt osc i(vtune)
rusage time
.endc

.end
