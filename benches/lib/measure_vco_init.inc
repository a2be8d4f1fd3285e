* ----------------------------------------------------------------------------
* measure_vco_init.inc  band table and figures kept across analyses
* ----------------------------------------------------------------------------

let cport_max  = 0
let cport_mid  = 0
let icc        = 0
let stress     = 0
let failed     = 0
let freq       = vector(224)
let rising     = vector(224)
let falling    = vector(224)
let swing_band = vector(32)
