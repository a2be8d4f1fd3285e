* ----------------------------------------------------------------------------
* measure_cp_noise.inc  output current noise of the held out node
* ----------------------------------------------------------------------------

* The deck holds out with vout (given an ac value) and reads i(vout) through
* hsense at 1 V/A, so onoise_spectrum is in A/rtHz. noise_state names the
* figures.
set noise_before = "$curplot"
noise v(sense) vout dec 10 1k 10meg

* A failed run leaves the last plot current, and reading on would give an
* older spectrum.
strcmp noise_same "$curplot" "$noise_before"
if $noise_same = 0
  echo "error: $noise_state noise run made no plot"
  quit 1
end
setplot previous

let noise_points = 0
let noise_points = length(onoise_spectrum)
if noise_points < 2
  echo "error: $noise_state noise run has no spectrum"
  quit 1
end

* density at 10 kHz, 100 kHz and 1 MHz in pA/rtHz
let noise_pa = vector(3)
let slot = 0
foreach hertz 1e4 1e5 1e6
  let hit = abs(frequency / $hertz - 1) lt 1e-6
  let hits = mean(hit) * length(hit)
  if abs(hits - 1) > 0.5
    echo "error: $noise_state noise has $&hits points at $hertz Hz"
    quit 1
  end
  let level = mean(hit * abs(onoise_spectrum)) * length(hit) * 1e12
  if not (level > 0)
    echo "error: $noise_state noise reads $&level at $hertz Hz"
    quit 1
  end
  let noise_pa[slot] = level
  let slot = slot + 1
end

let noise_{$noise_state}_10k_pa = noise_pa[0]
let noise_{$noise_state}_pa     = noise_pa[1]
let noise_{$noise_state}_1m_pa  = noise_pa[2]
print noise_{$noise_state}_pa noise_{$noise_state}_10k_pa noise_{$noise_state}_1m_pa
