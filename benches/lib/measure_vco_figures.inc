* ----------------------------------------------------------------------------
* measure_vco_figures.inc  range, overlap, gain and table of all bands
* ----------------------------------------------------------------------------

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
