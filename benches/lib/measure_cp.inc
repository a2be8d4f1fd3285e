* ----------------------------------------------------------------------------
* measure_cp.inc  pump mismatch and current from the six sweeps
* ----------------------------------------------------------------------------

* dc1 dc2: trim 0; dc3 dc4: trim 32; dc5 dc6: trim 63
setplot dc6

* Each curve is cleared first. A sweep that is missing then leaves a single
* point, which the length check below refuses.
let out_v    = 0
let iup_t0   = 0
let idn_t0   = 0
let iup_t32  = 0
let idn_t32  = 0
let iup_t63  = 0
let idn_t63  = 0

let out_v    = dc1.v(out)
let iup_t0   = dc1.i(vout) * 1e6
let idn_t0   = -dc2.i(vout) * 1e6
let iup_t32  = dc3.i(vout) * 1e6
let idn_t32  = -dc4.i(vout) * 1e6
let iup_t63  = dc5.i(vout) * 1e6
let idn_t63  = -dc6.i(vout) * 1e6

* 0.30 to 0.90 V in 10 mV steps, 0.60 V at index 30
foreach curve out_v iup_t0 idn_t0 iup_t32 idn_t32 iup_t63 idn_t63
  let points = length($curve)
  if points <> 61
    echo "error: $curve has $&points points, not 61"
    quit 1
  end
end
if abs(out_v[0] - 0.3) > 1e-6 or abs(out_v[30] - 0.6) > 1e-6
  echo "error: pump sweep does not run from 0.30 V"
  quit 1
end

let mismatch_ua        = vecmax(abs(iup_t32 - idn_t32))
let mismatch_ua_trim0  = vecmax(abs(iup_t0 - idn_t0))
let mismatch_ua_trim63 = vecmax(abs(iup_t63 - idn_t63))
let icp_ua             = (iup_t32[30] + idn_t32[30]) / 2
let icp_ua_trim0       = (iup_t0[30] + idn_t0[30]) / 2
let icp_ua_trim63      = (iup_t63[30] + idn_t63[30]) / 2
print mismatch_ua mismatch_ua_trim0 mismatch_ua_trim63
print icp_ua icp_ua_trim0 icp_ua_trim63
