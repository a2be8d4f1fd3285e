* ----------------------------------------------------------------------------
* measure_lpf.inc  filter zero at each trim code against the plan
* ----------------------------------------------------------------------------

* The deck runs one AC point near the zero with every filter's in forced
* from one source, the filter of code k placed as xcodek, and sets
* rc_nominal. nz then follows 1/(1 + s R1 C1), so the time constant is
* imag(1/ratio)/w.

let ncodes = 8
let w = 2 * pi * real(frequency)
if w le 0
  echo "error: no AC frequency"
  quit 1
end

let rc_ratio = vector(ncodes) * 0
foreach code 0 1 2 3 4 5 6 7
  let rc_ratio[{$code}] = imag(v(in) / v(xcode{$code}.nz)) / w / rc_nominal
end
let spread   = abs(rc_ratio - 1)
let rc_code  = 0
let k = 1
while k lt ncodes
  if spread[k] lt spread[rc_code]
    let rc_code = k
  end
  let k = k + 1
end

* a code that gave no ratio stays at 0 and breaks the rise
if rc_ratio[0] le 0
  echo "error: no filter zero at code 0"
  quit 1
end
let k = 1
while k lt ncodes
  if rc_ratio[k] le rc_ratio[k - 1]
    echo "error: the time constant does not rise from code $&k"
    quit 1
  end
  let k = k + 1
end

let rc_error_pct = spread[rc_code] * 100
let rc_low       = rc_ratio[0]
let rc_high      = rc_ratio[7]
print rc_error_pct rc_code rc_low rc_high
