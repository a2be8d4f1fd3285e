* ----------------------------------------------------------------------------
* measure_mmd.inc  divider modulus in each of the five segments
* ----------------------------------------------------------------------------

let tin    = 1/3.6e9
let starts = vector(5)
let starts[0] = 12e-9
let starts[1] = 26.5e-9
let starts[2] = 44e-9
let starts[3] = 63.5e-9
let starts[4] = 85.5e-9
let ends   = vector(5)
let ends[0] = 26.5e-9
let ends[1] = 44e-9
let ends[2] = 63.5e-9
let ends[3] = 85.5e-9
let ends[4] = 104e-9
let wanted = vector(5)
let wanted[0] = 16
let wanted[1] = 22
let wanted[2] = 26
let wanted[3] = 30
let wanted[4] = 31
let errors = 0
let k = 0
while k < 5
  let ts = starts[k]
  let te = ends[k]
  let ta = -1
  let tb = -1
  meas tran ta when v(out)=0.6 rise=1 td=$&ts
  meas tran tb when v(out)=0.6 rise=2 td=$&ts
  if ta < 0 or tb < 0
    echo "error: no divider output in segment" $&k
    quit 1
  end
  if tb > te
    echo "error: divider output of segment" $&k "is in the next one"
    quit 1
  end
  let modulus = (tb - ta)/tin
  let n = wanted[k]
  echo "modulus_$&n = $&modulus"
  if abs(modulus - n) > 0.5
    let errors = errors + 1
  end
  let k = k + 1
end
echo "modulus_errors = $&errors"
