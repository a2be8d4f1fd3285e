cp bench
* ----------------------------------------------------------------------------
* cp.sp  pump up/down currents and output current noise
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd        vdd 0 {vdd}
ven        en 0 {vdd}

xbias      en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias

* receivers of the other references, as the HBT blocks see them
xq_vco     ib_vco ib_vco 0 0             npn13G2 Nx=1
xq_qdiv    ib_qdiv ib_qdiv 0 0           npn13G2 Nx=1
xq_buf0    ib_buf0 ib_buf0 0 0           npn13G2 Nx=1
xq_buf1    ib_buf1 ib_buf1 0 0           npn13G2 Nx=1
xq_div     ib_div ib_div 0 0             npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Phase detector levels, through kit inverters
* ----------------------------------------------------------------------------

vup_in     up_in 0 0
vdn_in     dn_in 0 0
xi_upb     upb up_in vdd 0               sg13g2_inv_1
xi_up      up upb vdd 0                  sg13g2_inv_1
xi_dnb     dnb dn_in vdd 0               sg13g2_inv_1
xi_dn      dn dnb vdd 0                  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Register levels
* ----------------------------------------------------------------------------

vtrim5     trim5 0 {vdd}
vtrim4     trim4 0 0
vtrim3     trim3 0 0
vtrim2     trim2 0 0
vtrim1     trim1 0 0
vtrim0     trim0 0 0
voffset1   offset1 0 0
voffset0   offset0 0 0
vcal       cal_up 0 0
vfrc       frc 0 0
vsel1      frc_sel1 0 0
vsel0      frc_sel0 0 0

* ----------------------------------------------------------------------------
* Pump, output forced
* ----------------------------------------------------------------------------

xcp        up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0
+          cal_up frc frc_sel1 frc_sel0 vfrc_lo vfrc_mid vfrc_hi ib_cp out vdd_cp 0 cp

* pump supply current alone
vdd_cp     vdd vdd_cp 0

vout       out 0 dc 0.6 ac 1
hsense     sense 0 vout 1

* KLU gives wrong .noise results, so the sparse solver is named even where it
* is the default.
.options sparse

.control
set wr_singlescale
set wr_vecnames

* supply at mid-range, nothing switched
op
let hi = v(vdd)
set vhi = $&hi
let supply_ua = -i(vdd) * 1e6
let pump_ua = i(vdd_cp) * 1e6
print supply_ua pump_ua

* trim 0, 32, 63; up alone then down alone
foreach code 0 32 63
  if $code = 0
    alter vtrim5 dc = 0
  end
  if $code = 32
    alter vtrim5 dc = $vhi
  end
  if $code = 63
    alter vtrim5 dc = $vhi
    alter vtrim4 dc = $vhi
    alter vtrim3 dc = $vhi
    alter vtrim2 dc = $vhi
    alter vtrim1 dc = $vhi
    alter vtrim0 dc = $vhi
  end
  alter vup_in dc = $vhi
  alter vdn_in dc = 0
  dc vout 0.3 0.9 0.01
  alter vup_in dc = 0
  alter vdn_in dc = $vhi
  dc vout 0.3 0.9 0.01
end
alter vdn_in dc = 0

.include lib/measure_cp.inc

wrdata cp_curves.txt out_v iup_t0 idn_t0 iup_t32 idn_t32 iup_t63 idn_t63

* output noise at trim 32, offset code 3, out at 0.60 V
alter vtrim5 dc = $vhi
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter voffset1 dc = $vhi
alter voffset0 dc = $vhi
alter vout dc = 0.6

set noise_state = up
alter vup_in dc = $vhi
.include lib/measure_cp_noise.inc

set noise_state = idle
alter vup_in dc = 0
.include lib/measure_cp_noise.inc
.endc

.end
