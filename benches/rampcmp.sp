rampcmp bench
* ----------------------------------------------------------------------------
* rampcmp.sp  ramp comparator threshold and delay on the RC ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd        vdd 0 {vdd}
ven        en 0 {vdd}

xbias      en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias

* receivers of the references, as the pump and HBT blocks see them
xq_cp      ib_cp ib_cp 0 0               sg13_lv_nmos w=10u l=2u
xq_vco     ib_vco ib_vco 0 0             npn13G2 Nx=1
xq_qdiv    ib_qdiv ib_qdiv 0 0           npn13G2 Nx=1
xq_buf0    ib_buf0 ib_buf0 0 0           npn13G2 Nx=1
xq_buf1    ib_buf1 ib_buf1 0 0           npn13G2 Nx=1
xq_div     ib_div ib_div 0 0             npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Filter ramp at 55 mV/us, through R2 and the control node's capacitance
* ----------------------------------------------------------------------------

vramp      ramp 0 pwl(0 {0.5*vdd} 0.2u {0.5*vdd} 4.6u {0.7*vdd} 4.8u {0.5*vdd} 6u {0.5*vdd})
xr2        ramp vctrl 0                  rppd w=1u l=74u b=0
xc3        vctrl 0                       cap_cmim w=5.22u l=5.22u
xport      vctrl 0                       cparasitic c=300f

* ----------------------------------------------------------------------------
* Comparator into the logic's first synchronizer flop
* ----------------------------------------------------------------------------

xdut       en vctrl vfrc_hi ramp_hi vdd 0 rampcmp

vclk       clk 0 0
vrstb      rstb 0 {vdd}
xsync      q qn clk ramp_hi rstb vdd 0   sg13g2_dfrbp_1

.control
set wr_singlescale
tran 0.5n 6u 0 1n

let half = v(vdd)[0] / 2
let above = v(vctrl) - v(vfrc_hi)
meas tran t_cross when v(vctrl)=v(vfrc_hi) rise=1
meas tran t_out when v(ramp_hi)=$&half rise=1
meas tran error_v find above when v(ramp_hi)=$&half rise=1
meas tran t_release when v(ramp_hi)=$&half fall=1
meas tran vref_v find v(vfrc_hi) at=1u

let threshold_error_mv = abs(error_v) * 1e3
let delay_ns = (t_out - t_cross) * 1e9
let release_ns = (t_release - 4.6e-6) * 1e9
let vfrc_hi_v = vref_v
print threshold_error_mv delay_ns release_ns vfrc_hi_v
.endc

.end
