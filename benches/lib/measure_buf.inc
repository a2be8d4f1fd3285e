* ----------------------------------------------------------------------------
* measure_buf.inc  duty cycle and edges of the four outputs
* ----------------------------------------------------------------------------

let tset  = 1n
let ncyc  = 4
let last  = ncyc + 1
let fails = 0
let duty  = 0
let edge  = 0

foreach node oip oqp oin oqn
  let hi = -1
  let lo = -1
  meas tran hi max v($node) from=$&tset
  meas tran lo min v($node) from=$&tset
  if hi < 0 or lo < 0
    echo "error: no output at $node"
    quit 1
  end
  let mid = (hi + lo) / 2
  let v20 = lo + 0.2 * (hi - lo)
  let v80 = lo + 0.8 * (hi - lo)

  let t1 = -1
  let t2 = -1
  meas tran t1 when v($node)=$&mid rise=1 td=$&tset
  meas tran t2 when v($node)=$&mid rise=$&last td=$&tset
  if t1 < 0 or t2 < 0
    echo "error: $node does not toggle"
    quit 1
  end
  let period = (t2 - t1) / ncyc
  if abs(period * fin / 2 - 1) > 1e-3
    echo "error: $node is not at half the clock"
    quit 1
  end

  * time high at the own mid-swing level
  let sum = 0
  let k = 1
  while k <= ncyc
    let ta = -1
    let tb = -1
    meas tran ta when v($node)=$&mid rise=$&k td=$&tset
    meas tran tb when v($node)=$&mid fall=$&k td=$&tset
    if ta < 0 or tb < 0
      let fails = fails + 1
    end
    let d   = tb - ta
    let d   = d - period * floor(d / period)
    let sum = sum + d
    let k   = k + 1
  end
  let high = 100 * sum / ncyc / period
  echo "duty_$node = $&high"
  let duty = max(duty, abs(high - 50))

  * 20 to 80 % edges
  let k = 1
  while k <= ncyc
    let ta = -1
    let tb = -1
    let tc = -1
    let td = -1
    meas tran ta when v($node)=$&v20 rise=$&k td=$&tset
    meas tran tb when v($node)=$&v80 rise=$&k td=$&tset
    meas tran tc when v($node)=$&v80 fall=$&k td=$&tset
    meas tran td when v($node)=$&v20 fall=$&k td=$&tset
    if ta < 0 or tb < 0 or tc < 0 or td < 0
      let fails = fails + 1
    end
    let d    = tb - ta
    let rise = d - period * floor(d / period)
    let d    = td - tc
    let fall = d - period * floor(d / period)
    let edge = max(edge, rise)
    let edge = max(edge, fall)
    let k    = k + 1
  end
end

if fails > 0
  echo "error: a crossing was not found"
  quit 1
end

meas tran ib avg i(vvcb) from=$&tset
let icc    = -1000 * ib
let edgeps = 1e12 * edge
echo "duty_error_pct = $&duty"
echo "edge_ps = $&edgeps"
echo "icc_ma = $&icc"
