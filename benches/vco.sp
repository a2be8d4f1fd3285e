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

* ============================================================================
* Supplies
* ============================================================================

vdd     vdd     0       {vdd}
vcc     vcc     0       {vcc}
vccvco  vccvco  0       {vcc}

* ============================================================================
* Bias currents, 20 uA each from a PMOS mirror
* ============================================================================

* The reference is set from vcc through 100 kohm, which holds it within
* 15 % over the corners.
xrref   vcc     nset    0       rppd    w=0.5u  l=192u  b=0
xmnr    nset    nset    0       0       sg13_lv_nmos w=2u l=1u
xmno    nref    nset    0       0       sg13_lv_nmos w=2u l=1u
xmpr    nref    nref    vdd     vdd     sg13_lv_pmos w=2u l=1u
xmpv    ibvco   nref    vdd     vdd     sg13_lv_pmos w=2u l=1u
xmpq    ibqdiv  nref    vdd     vdd     sg13_lv_pmos w=2u l=1u
xmpd    ibdiv   nref    vdd     vdd     sg13_lv_pmos w=2u l=1u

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
let cport_max  = 0
let cport_mid  = 0
let icc        = 0
let stress     = 0
let failed     = 0
let group      = 3
let freq       = vector(224)
let rising     = vector(224)
let falling    = vector(224)
let swing_band = vector(32)

* ----------------------------------------------------------------------------
* Control-port capacitance, band 31
* ----------------------------------------------------------------------------

* 0.30 to 0.90 V through the series source, the row taking 0.60 V
op
let const.supply = v(vdd)
foreach offset 0 0.15 0.3 0.45 0.6
  alter vport dc = $offset
  ac lin 1 1meg 1meg
  let cport_now = abs(imag(i(vctl)))/(2*pi*1e6)*1e12
  if cport_now > cport_max
    let const.cport_max = cport_now
  end
  if $offset = 0.3
    let const.cport_mid = cport_now
  end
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
  let vd = v(outp) - v(outn)
  let acrossp = v(xvco.well5p) - v(vctrl)
  let acrossn = v(xvco.well5n) - v(vctrl)
  let peakp = -1
  let peakn = -1
  meas tran peakp max acrossp
  meas tran peakn max acrossn
  if peakp < 0 or peakn < 0
    let const.failed = failed + 1
  end
  if peakp > stress
    let const.stress = peakp
  end
  if peakn > stress
    let const.stress = peakn
  end

  let slot = 0
  while slot < 8
    let band = group*8 + 7 - slot
    let base = band*7
    let tstart = tlead + slot*tband

    * 0.30 V at the end of the dwell
    let tfrom = tstart + tdwell - 1n
    let tto = tstart + tdwell
    let e1 = -1
    let e4 = -1
    meas tran e1 when vd=0 rise=1 td=$&tfrom
    meas tran e4 when vd=0 rise=4 td=$&tfrom
    if e1 < tfrom or e4 <= e1
      let const.failed = failed + 1
    end
    let freq[base] = 3/(e4 - e1)
    let rising[base] = freq[base]
    let falling[base] = freq[base]
    let high = -1e3
    let low = 1e3
    meas tran high max vd from=$&tfrom to=$&tto
    meas tran low min vd from=$&tfrom to=$&tto
    if high <= low
      let const.failed = failed + 1
    end
    let swing_band[band] = (high - low)/2

    * both slopes, 0.40 to 0.90 V
    let point = 1
    while point < 7
      let level = 0.3 + 0.1*point
      let index = base + point
      let side = 0
      while side < 2
        if side = 0
          let tcross = tstart + tdwell + (level - 0.3)/0.8*tramp
        else
          let tcross = tstart + tdwell + tramp + (1.1 - level)/0.8*tramp
        end

        * two-cycle frequencies either side of the crossing, interpolated
        let tfrom = tcross - 0.6n
        let e1 = -1
        let e2 = -1
        let e3 = -1
        let e4 = -1
        meas tran e1 when vd=0 rise=1 td=$&tfrom
        meas tran e2 when vd=0 rise=2 td=$&tfrom
        meas tran e3 when vd=0 rise=3 td=$&tfrom
        meas tran e4 when vd=0 rise=4 td=$&tfrom
        if e1 < tfrom or e2 <= e1 or e3 <= e2 or e4 <= e3
          let const.failed = failed + 1
        end
        let first = 2/(e3 - e1)
        let second = 2/(e4 - e2)
        let centre1 = (e1 + e3)/2
        let centre2 = (e2 + e4)/2
        let value = first + (second - first)*(tcross - centre1)/(centre2 - centre1)
        if side = 0
          let rising[index] = value
        else
          let falling[index] = value
        end
        let side = side + 1
      end
      let freq[index] = (rising[index] + falling[index])/2
      let point = point + 1
    end
    let slot = slot + 1
  end

  if group = 3
    let tend = trun
    let current = 1
    meas tran current avg i(vccvco) from=$&tlead to=$&tend
    if current >= 0
      let const.failed = failed + 1
    end
    let const.icc = current
  end
  let const.group = group - 1
end

if failed > 0
  echo "Error: $&failed frequency, swing or stress measures failed"
  quit 1
end

* ----------------------------------------------------------------------------
* Table
* ----------------------------------------------------------------------------

echo "band vctrl_v freq_ghz" > vco_curves.txt
let band = 0
while band < 32
  let point = 0
  while point < 7
    let index = band*7 + point
    let value = freq[index]/1e9
    let level = 0.3 + 0.1*point
    echo "$&band $&level $&value" >> vco_curves.txt
    let point = point + 1
  end
  let band = band + 1
end

* ----------------------------------------------------------------------------
* Range, steps and overlap
* ----------------------------------------------------------------------------

let f_low_ghz = freq[0]/1e9
let f_high_ghz = freq[223]/1e9

let step_min = 1e12
let step_max = -1e12
let overlap_min = 1e12
let band = 0
while band < 31
  let lower = band*7
  let upper = lower + 7
  let step = freq[upper+3] - freq[lower+3]
  let overlap = (freq[lower+6] - freq[upper])/step*100
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  if overlap < overlap_min
    let overlap_min = overlap
  end
  let band = band + 1
end

* ----------------------------------------------------------------------------
* Gain over 0.45 to 0.75 V, and the largest split between the slopes
* ----------------------------------------------------------------------------

let kvco_min = 1e12
let kvco_max = -1e12
let split_max = 0
let nearest = 0
let distance = 1e12
let band = 0
while band < 32
  let base = band*7
  let point = 1
  while point < 5
    let slope = (freq[base+point+1] - freq[base+point])/0.1
    if slope < kvco_min
      let kvco_min = slope
    end
    if slope > kvco_max
      let kvco_max = slope
    end
    let point = point + 1
  end
  let point = 1
  while point < 7
    let split = abs(rising[base+point] - falling[base+point])
    if split > split_max
      let split_max = split
    end
    let point = point + 1
  end
  if abs(freq[base+3] - 3.3e9) < distance
    let distance = abs(freq[base+3] - 3.3e9)
    let nearest = band
  end
  let band = band + 1
end
let base = nearest*7
let kvco = (freq[base+4] - freq[base+2])/0.2

let swing_min = 1e3
let band = 0
while band < 32
  if swing_band[band] < swing_min
    let swing_min = swing_band[band]
  end
  let band = band + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let step_min_mhz = step_min/1e6
let step_max_mhz = step_max/1e6
let overlap_pct = overlap_min
let kvco_mhz_v = kvco/1e6
let kvco_min_mhz_v = kvco_min/1e6
let kvco_max_mhz_v = kvco_max/1e6
let split_mhz = split_max/1e6
let swing_v = swing_band[31]
let swing_min_v = swing_min
let icc_ma = abs(icc)*1e3
let kvco_band = nearest
let cport_pf = cport_mid
let cport_max_pf = cport_max
let varactor_v = stress

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "step_min_mhz = $&step_min_mhz"
echo "step_max_mhz = $&step_max_mhz"
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "kvco_band = $&kvco_band"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "split_mhz = $&split_mhz"
echo "cport_pf = $&cport_pf"
echo "cport_max_pf = $&cport_max_pf"
echo "varactor_v = $&varactor_v"
echo "swing_v = $&swing_v"
echo "swing_min_v = $&swing_min_v"
echo "icc_ma = $&icc_ma"
.endc

.end
