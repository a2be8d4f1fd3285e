stiquad ramp bench
* ----------------------------------------------------------------------------
* ramp.sp  RC calibration ramp from vfrc_lo to vfrc_hi
* ----------------------------------------------------------------------------

.include ../analog/stiquad.sp

.param trelease = 200n
.param tstop    = 8u

* ============================================================================
* Supply and clocks
* ============================================================================

vdd     vdd     0       {vdd}

* Reference and divider are held low. The phase detector is held through
* the ramp, and the lockwin bench shows that it then passes no pulse with
* both clocks running, so their edges would only cost time points here.
vrefs   refs    0       0
xbref   ref     refs    vdd     0       sg13g2_buf_4
vfbs    fbs     0       0
xbfb    fb      fbs     vdd     0       sg13g2_buf_4

* ============================================================================
* Sequencer levels through kit buffers
* ============================================================================

* The filter is forced to vfrc_lo, then released with cal_up on and the
* phase detector held, all on one edge. Its nodes start at vfrc_lo, because
* R1 C1 (1.5 us) would take most of the run to settle.
vfrcs   frcs    0       pwl(0 {vdd} {trelease} {vdd} {trelease + 50p} 0)
vcals   cals    0       pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
xbfrc   frc     frcs    vdd     0       sg13g2_buf_1
xbcal   cal_up  cals    vdd     0       sg13g2_buf_1
xbhold  hold    vdd     vdd     0       sg13g2_buf_1

* ============================================================================
* Loop core at the nominal trim (32) and ctrim 3
* ============================================================================

xloop   ref vdd vdd 0 0 0 0 0 0 0 cal_up frc 0 0 0 vdd vdd hold fb slip ramp_hi vctrl_low vctrl_high vctrl
+       ibvco ibqdiv ibbuf0 ibbuf1 ibdiv vdd 0 stiquad_loop

* oscillator control port (about 0.3 pF, in C3) and the HBT bias receivers
xcport  vctrl   0       cap_cmim w=14.1u l=14.1u
xqvco   ibvco   ibvco   0       0       npn13G2 Nx=1
xqqdiv  ibqdiv  ibqdiv  0       0       npn13G2 Nx=1
xqbuf0  ibbuf0  ibbuf0  0       0       npn13G2 Nx=1
xqbuf1  ibbuf1  ibbuf1  0       0       npn13G2 Nx=1
xqdiv   ibdiv   ibdiv   0       0       npn13G2 Nx=1
cramp   ramp_hi 0       5f
clow    vctrl_low  0    5f
chigh   vctrl_high 0    5f

.ic v(xloop.cpout)={0.375*vdd} v(xloop.xlpf.nz)={0.375*vdd} v(vctrl)={0.375*vdd}

.options method=trap
.csparam trelease = {trelease}
.csparam tstop    = {tstop}

.control
tran 2n $&tstop 0 2n

* ramp in reference cycles; 705 is the calibration's nominal
let half = v(vdd)[0] / 2
let tstart = trelease + 25p
let tcross = -1
meas tran vstart find v(vctrl) at=$&tstart
meas tran tcross when v(ramp_hi)=$&half rise=1 td=$&tstart
if tcross < 0
  echo "error: the ramp did not reach vfrc_hi"
  quit 1
end
let cycles = (tcross - tstart) / 8n
let ratio = cycles / 705
meas tran vhi find v(xloop.vfrc_hi) at=$&tcross
echo "ramp_cycles = $&cycles"
echo "ramp_ratio = $&ratio"
.endc

.end
