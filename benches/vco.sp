stiquad vco bench
* ----------------------------------------------------------------------------
* vco.sp  oscillator band curves into the divider inputs
* ----------------------------------------------------------------------------

.param tlead   = 6n
.param tdwell  = 4n
.param tramp   = 8n
.param tband   = {tdwell+2*tramp}
.param tedge   = 30p
.param vbottom = 0.3
.param vtop    = 1.1
.options method=trap

* KLU takes a tenth off the band runs
.options klu

* ============================================================================
* Supplies
* ============================================================================

vdd     vdd     0       {vdd}
vcc     vcc     0       {vcc}
vccvco  vccvco  0       {vcc}

* ============================================================================
* Bias block
* ============================================================================

* The outputs that feed no block here see the receivers' NMOS diodes.
xbias   vdd ibcp ibvco ibqdiv ibbuf0 ibbuf1 ibdiv vlo vmid vhi vdd 0 bias
xdcp    ibcp    ibcp    0       0       sg13_lv_nmos w=10u l=2u ng=2
xdbuf0  ibbuf0  ibbuf0  0       0       sg13_lv_nmos w=2u  l=1u
xdbuf1  ibbuf1  ibbuf1  0       0       sg13_lv_nmos w=2u  l=1u

* ============================================================================
* Band code, eight bands a run
* ============================================================================

* Bits 0 to 2 count down from 7 once a run, one band every tband. Bits 3 and
* 4 are set between runs, top group first, where the loop gain is highest.
vb0     b0s     0       pulse({vdd} 0 {tlead+tband}   {tedge} {tedge} {tband-tedge}   {2*tband})
vb1     b1s     0       pulse({vdd} 0 {tlead+2*tband} {tedge} {tedge} {2*tband-tedge} {4*tband})
vb2     b2s     0       pulse({vdd} 0 {tlead+4*tband} {tedge} {tedge} {4*tband-tedge} {8*tband})
vb3     b3s     0       dc {vdd}
vb4     b4s     0       dc {vdd}
rb0     b0s     band0   1k
rb1     b1s     band1   1k
rb2     b2s     band2   1k
rb3     b3s     band3   1k
rb4     b4s     band4   1k

* ============================================================================
* Control ramp, 0.30 V dwell then up to 1.10 V and back in every band
* ============================================================================

* The varactor wells lag vctrl by about 20 mV on the 0.1 V/ns slopes (split_mhz
* at typical), with opposite signs going up and down, so the mean of the two
* slopes cancels the lag. The 0.30 V point is read at the end of the dwell.
vctl    vramp   0       ac 1 pulse({vbottom} {vtop} {tlead+tdwell} {tramp} {tramp} 1p {tband})
vport   vcs     vramp   dc 0
rctl    vcs     vctrl   500

* ============================================================================
* Oscillator and its loads
* ============================================================================

xvco    vctrl band4 band3 band2 band1 band0 vdd ibvco outp outn vccvco vdd 0 vco

xqdiv   outp outn ibqdiv ip in qp qn vcc 0 qdiv
xdiv    outp outn pdiv modin modout dp dn ibdiv vcc vdd 0 div23_cml
rpdiv   pdiv    0       10k
rmodin  modin   0       10k

* next-stage inputs
cip     ip      0       20f
cin     in      0       20f
cqp     qp      0       20f
cqn     qn      0       20f
cdp     dp      0       15f
cdn     dn      0       15f
cmod    modout  0       5f

* The beta multiplier also has a state with no current, so the solver is
* pointed at the running one.
.nodeset v(xbias.pg)=0.76 v(xbias.ng)=0.36 v(xbias.ns)=0.12
.ic v(xvco.base_p)=1.60 v(xvco.base_n)=1.50

.control
set noaskquit
save outp outn vdd vctrl xvco.well5p xvco.well5n i(vccvco) i(vctl)

let tlead  = 6n
let tdwell = 4n
let tramp  = 8n
let tband  = tdwell + 2*tramp
let trun   = tlead + 8*tband + 1n

* Each analysis opens a new plot, so values kept across them are assigned
* as const.name. A plain let would leave them in the plot of the moment.
let supply     = 0
let group      = 3
.include lib/measure_vco_init.inc

* ----------------------------------------------------------------------------
* Control-port capacitance, band 31
* ----------------------------------------------------------------------------

* 0.30 to 0.90 V through the series source, the row taking 0.60 V
op
let const.supply = v(vdd)
foreach offset 0 0.15 0.3 0.45 0.6
  alter vport dc = $offset
  ac lin 1 1meg 1meg
  .include lib/measure_vco_cport.inc
end
alter vport dc = 0

* ----------------------------------------------------------------------------
* Band curves, four runs of eight bands
* ----------------------------------------------------------------------------

while group >= 0
  let bit4 = floor(group/2)
  let bit3 = group - 2*bit4
  let level4 = bit4*supply
  let level3 = bit3*supply
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  tran 5.5p $&trun 0 5.5p
  .include lib/measure_vco_run.inc
  let const.group = group - 1
end

.include lib/measure_vco_figures.inc
.endc

.end
