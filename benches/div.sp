stiquad div bench
* ----------------------------------------------------------------------------
* div.sp  quadrature of the divider at the ADC clock loads
* ----------------------------------------------------------------------------

.param fin  = 3.3g
.param band = 17

* ============================================================================
* Supplies
* ============================================================================

vvdd  vdd   0  {vdd}
vvcco vccv  0  {vcc}
vvcq  vccq  0  {vcc}
vvcb  vccb  0  {vcc}

* ============================================================================
* Bias currents, 20 uA each from a PMOS mirror
* ============================================================================

iref  pref  0  20u
xmp0  pref  pref vdd vdd sg13_lv_pmos w=4u l=1u
xmp1  ibv   pref vdd vdd sg13_lv_pmos w=4u l=1u
xmp2  ibq   pref vdd vdd sg13_lv_pmos w=4u l=1u
xmp3  ibi   pref vdd vdd sg13_lv_pmos w=4u l=1u
xmp4  ibb   pref vdd vdd sg13_lv_pmos w=4u l=1u

* ============================================================================
* Oscillator on a band near 3.3 GHz
* ============================================================================

vb4   b4s   0  {vdd*floor(band/16)}
vb3   b3s   0  {vdd*(floor(band/8)-2*floor(band/16))}
vb2   b2s   0  {vdd*(floor(band/4)-2*floor(band/8))}
vb1   b1s   0  {vdd*(floor(band/2)-2*floor(band/4))}
vb0   b0s   0  {vdd*(band-2*floor(band/2))}
rb4   b4s   band4  1k
rb3   b3s   band3  1k
rb2   b2s   band2  1k
rb1   b1s   band1  1k
rb0   b0s   band0  1k
vctl  vcs   0  0.6
rctl  vcs   vctrl  500

xvco  vctrl band4 band3 band2 band1 band0 vdd ibv clkp clkn vccv vdd 0 vco
.ic v(xvco.base_p)=1.60 v(xvco.base_n)=1.50

* ============================================================================
* Divider, buffers and ADC clock loads
* ============================================================================

xdiv  clkp clkn ibq ip in qp qn vccq 0 qdiv
xbi   ip   in   ibi oip oin vccb 0 clkbuf
xbq   qp   qn   ibb oqp oqn vccb 0 clkbuf
cl1   oip   0  150f
cl2   oin   0  150f
cl3   oqp   0  150f
cl4   oqn   0  150f

* ============================================================================
* Transient, 200 steps a cycle of the input
* ============================================================================

* At the slow corner the divider locks near 3.3 ns, so the window starts at
* 5 ns. Four output cycles from there give the figure of a 19 ns run within
* 0.03 degree (slow, and typical mismatch sample 17).

* With the tank kicked by the .ic, gmin and source stepping failed in 3 of 20
* mismatch samples at typical. A 1 Gohm shunt on every node lets all of them
* converge and draws under 3 nA from any node.
.options method=trap rshunt=1e9
.tran {1/(200*fin)} 8.5n 0 {1/(200*fin)}

.control
run
let tset  = 5n
let tend  = 8.5n
let ncyc  = 4
let last  = ncyc + 1
let fails = 0

* I+ level, period and swing
let hi = -1
let lo = -1
meas tran hi max v(oip) from=$&tset
meas tran lo min v(oip) from=$&tset
if hi < 0 or lo < 0
  echo "error: no I+ output"
  quit 1
end
let midi  = (hi + lo) / 2
let swing = hi - lo

let t1 = -1
let t2 = -1
meas tran t1 when v(oip)=$&midi rise=1 td=$&tset
meas tran t2 when v(oip)=$&midi rise=$&last td=$&tset
if t1 < 0 or t2 < 0
  echo "error: I+ does not toggle"
  quit 1
end
let period = (t2 - t1) / ncyc

* The oscillator starts slowly at the slow corner, and until its swing has
* settled the divider can free-run. Refuse a window that is not locked.
let c1 = -1
let c2 = -1
let clast = 2 * ncyc + 1
meas tran c1 when v(clkp)=v(clkn) rise=1 td=$&tset
meas tran c2 when v(clkp)=v(clkn) rise=$&clast td=$&tset
let ta = tset + 1n
let tb = tend - 1n
let pa = -1
let pb = -1
meas tran pa pp v(clkp) from=$&tset to=$&ta
meas tran pb pp v(clkp) from=$&tb to=$&tend
if c1 < 0 or c2 < 0 or pa < 0 or pb < 0
  echo "error: no clock"
  quit 1
end
let lock   = abs(period / ((c2 - c1) / ncyc) - 1)
let settle = abs(pa / pb - 1)
if lock > 1e-3 or settle > 0.05
  echo "error: divider not locked or clock not settled"
  quit 1
end

* Mean phase of each output after I+. The difference is taken modulo the
* period, so the order in which the outputs first cross does not matter.
let phase = vector(3)
let index = 0
foreach node oqp oin oqn
  let hi = -1
  let lo = -1
  meas tran hi max v($node) from=$&tset
  meas tran lo min v($node) from=$&tset
  if hi < 0 or lo < 0
    let fails = fails + 1
  end
  let mid   = (hi + lo) / 2
  let swing = min(swing, hi - lo)

  let sum = 0
  let k = 1
  while k <= ncyc
    let ta = -1
    let tb = -1
    meas tran ta when v(oip)=$&midi rise=$&k td=$&tset
    meas tran tb when v($node)=$&mid rise=$&k td=$&tset
    if ta < 0 or tb < 0
      let fails = fails + 1
    end
    let d   = tb - ta
    let d   = d - period * floor(d / period)
    let sum = sum + d
    let k   = k + 1
  end
  let phase[index] = 360 * sum / ncyc / period
  let index = index + 1
end

if fails > 0
  echo "error: a crossing was not found"
  quit 1
end

* spacing I+ to Q+, Q+ to I-, I- to Q-, Q- to I+
let s1   = phase[0]
let s2   = phase[1] - phase[0]
let s3   = phase[2] - phase[1]
let s4   = 360 - phase[2]
let quad = max(abs(s1 - 90), abs(s2 - 90))
let quad = max(quad, abs(s3 - 90))
let quad = max(quad, abs(s4 - 90))
let freq = 1e-9 / period

meas tran iq avg i(vvcq) from=$&tset
let icc = -1000 * iq

echo "spacing_deg = $&s1 $&s2 $&s3 $&s4"
echo "quad_error_deg = $&quad"
echo "freq_ghz = $&freq"
echo "swing_v = $&swing"
echo "icc_ma = $&icc"
.endc

.end
