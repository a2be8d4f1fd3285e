* ----------------------------------------------------------------------------
* measure_vco_run.inc  eight band curves from one transient
* ----------------------------------------------------------------------------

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
  let tedges = tto - 2n
  meas tran e1 trig at=$&tedges targ vd val=0 rise=1 td=$&tedges
  meas tran e4 trig at=$&tedges targ vd val=0 rise=4 td=$&tedges
  let span = e4 - e1
  if e1 < 0 or e4 <= e1 or e4 > tto - tedges
    let const.failed = failed + 1
  end
  let freq[base] = 3/span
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
      meas tran e1 trig at=$&tfrom targ vd val=0 rise=1 td=$&tfrom
      let e1 = e1 + tfrom
      meas tran e2 trig at=$&tfrom targ vd val=0 rise=2 td=$&tfrom
      let e2 = e2 + tfrom
      meas tran e3 trig at=$&tfrom targ vd val=0 rise=3 td=$&tfrom
      let e3 = e3 + tfrom
      meas tran e4 trig at=$&tfrom targ vd val=0 rise=4 td=$&tfrom
      let e4 = e4 + tfrom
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
