vco measure, band curves of a straight-line oscillator
* ----------------------------------------------------------------------------
* vco.sp  32 bands of known frequency, gain and port capacitance
* ----------------------------------------------------------------------------

* Band b oscillates at f0 + b * spacing + (gain0 + b * gainstep) * (vctrl -
* 0.3 V), with a peak differential swing of 0.4 + 0.005 * b V. The phase is
* the integral of that frequency on ph, in cycles. Band timing and the control
* ramp are the bench's own. The port capacitor takes cap0 to cap4 at the five
* offsets of the bench.
*
* Expected: f_low 2.800 GHz, f_high 4.933 GHz, overlap 195.1 % (band 0 to 1),
* gain 300 to 455 MHz/V, port capacitance 1.8 pF at most and 1.5 pF at 0.6 V.

.param vdd      = 1.2
.param f0       = 2.8g
.param spacing  = 60meg
.param gain0    = 300meg
.param gainstep = 5meg
.param cap0     = 1.0p
.param cap1     = 1.8p
.param cap2     = 1.5p
.param cap3     = 1.2p
.param cap4     = 0.9p

.param tlead   = 6n
.param tdwell  = 4n
.param tramp   = 8n
.param tband   = {tdwell+2*tramp}
.param tedge   = 30p
.param vbottom = 0.3
.param vtop    = 1.1

* The sine outputs need a tight reltol, since ngspice otherwise accepts them
* about 1.5 mV off and the swing reads high.
.options method=trap reltol=1e-6

* ============================================================================
* Supplies, band code and control ramp as in the bench
* ============================================================================

vdd     vdd     0       {vdd}
vccvco  vccvco  0       2.5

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
vctl    vctrl   0       ac 1 pulse({vbottom} {vtop} {tlead+tdwell} {tramp} {tramp} 1p {tband})
cport   vctrl   0       1p

* ============================================================================
* Oscillator
* ============================================================================

.subckt oscillator vctrl band4 band3 band2 band1 band0 outp outn vcc
bcode  code    0   v = 16*u(v(band4)-0.6) + 8*u(v(band3)-0.6) + 4*u(v(band2)-0.6) + 2*u(v(band1)-0.6) + u(v(band0)-0.6)
bphase 0       ph  i = 1e-9 * (f0 + spacing*v(code) + (gain0 + gainstep*v(code)) * (v(vctrl) - 0.3))
cphase ph      0   1n
rphase ph      0   1e15
boutp  outp    0   v = 1.5 + (0.2 + 0.0025*v(code)) * sin(2*pi*v(ph))
boutn  outn    0   v = 1.5 - (0.2 + 0.0025*v(code)) * sin(2*pi*v(ph))
bwellp well5p  0   v = v(vctrl) + 0.40
bwelln well5n  0   v = v(vctrl) + 0.45
rcc    vcc     0   1k
.ends

xvco    vctrl band4 band3 band2 band1 band0 outp outn vccvco oscillator
.ic v(xvco.ph)=0

.csparam cap0 = {cap0}
.csparam cap1 = {cap1}
.csparam cap2 = {cap2}
.csparam cap3 = {cap3}
.csparam cap4 = {cap4}

.control
set noaskquit
save outp outn vdd vctrl xvco.well5p xvco.well5n i(vccvco) i(vctl)

let tlead  = 6n
let tdwell = 4n
let tramp  = 8n
let tband  = tdwell + 2*tramp
let trun   = tlead + 8*tband + 1n

let supply     = 0
let group      = 3
let port       = vector(5)
let port[0]    = cap0
let port[1]    = cap1
let port[2]    = cap2
let port[3]    = cap3
let port[4]    = cap4
let step       = 0
.include ../../../benches/lib/measure_vco_init.inc

* port capacitance
op
let const.supply = v(vdd)
foreach offset 0 0.15 0.3 0.45 0.6
  let value = port[step]
  alter cport = $&value
  ac lin 1 1meg 1meg
  .include ../../../benches/lib/measure_vco_cport.inc
  let const.step = step + 1
end

* band curves
while group >= 0
  let bit4 = floor(group/2)
  let bit3 = group - 2*bit4
  let level4 = bit4*supply
  let level3 = bit3*supply
  alter vb4 dc = $&level4
  alter vb3 dc = $&level3
  tran 5.5p $&trun 0 5.5p
  .include ../../../benches/lib/measure_vco_run.inc
  let const.group = group - 1
end

.include ../../../benches/lib/measure_vco_figures.inc
.endc

.end
