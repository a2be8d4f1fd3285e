pulse bench
* ----------------------------------------------------------------------------
* pulse.sp  PFD and pump charge per reference cycle
* ----------------------------------------------------------------------------

.param edge = 50p

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vdd        vdd 0 {vdd}
ven        en 0 {vdd}

xbias      en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd 0 bias
xq_vco     ib_vco ib_vco 0 0             npn13G2 Nx=1
xq_qdiv    ib_qdiv ib_qdiv 0 0           npn13G2 Nx=1
xq_buf0    ib_buf0 ib_buf0 0 0           npn13G2 Nx=1
xq_buf1    ib_buf1 ib_buf1 0 0           npn13G2 Nx=1
xq_div     ib_div ib_div 0 0             npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Reference and feedback clocks through kit buffers
* ----------------------------------------------------------------------------

* The feedback edges are written by the control block, one phase error a
* reference cycle.
vref_in    ref_in 0 pulse(0 {vdd} 4n {edge} {edge} {4n-edge} 8n)
vfb_in     fb_in 0 pwl(0 0 1n 0)
xb_ref     ref ref_in vdd 0              sg13g2_buf_4
xb_fb      fb fb_in vdd 0                sg13g2_buf_4

* The PFD is held from power-up until 1 ns before the first reference edge,
* as the sequencer holds it, because with hold low and both clocks low the
* TSPC nodes uy and dy have no DC path.
vhold_in   hold_in 0 pwl(0 {vdd} 3n {vdd} {3n+edge} 0)
xb_hold    hold hold_in vdd 0            sg13g2_buf_1

* ----------------------------------------------------------------------------
* Register levels, nominal trim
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
* Detector, lock window and pump
* ----------------------------------------------------------------------------

xpfd       ref fb hold up upb dn dnb vdd 0 pfd
xlockwin   ref up dn slip vdd 0 lockwin
xcp        up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0
+          cal_up frc frc_sel1 frc_sel0 vfrc_lo vfrc_mid vfrc_hi ib_cp out vdd 0 cp

* ----------------------------------------------------------------------------
* Output: held, or into the loop filter for the lock run
* ----------------------------------------------------------------------------

* The held runs' charge near zero error moves by some 0.03 fC with the time
* steps whenever elements are added, so the filter and its loads are built
* only for the lock run, which sets lock and resets.
.param lock = 0
.if (lock == 1)

* ctrim code 3 is the nominal code. The ramp picks other codes at some
* corners.
vctrim2    ctrim2 0 0
vctrim1    ctrim1 0 {vdd}
vctrim0    ctrim0 0 {vdd}
xlpf       in vctrl ctrim2 ctrim1 ctrim0 0 lpf
xramp      en vctrl vfrc_hi ramp_hi vdd 0 rampcmp
xwatch     en vctrl vctrl_low vctrl_high vdd 0 vwatch

* The oscillator's control port is taken as the vco bench's port
* capacitance near 0.6 V.
cport      vctrl 0 0.25p

* vout carries the charge into the filter
vout       out in 0
.ic v(in)=0.6 v(xlpf.nz)=0.6 v(vctrl)=0.6

.else

* out is held, and its step is written by the control block
vout       out 0 pwl(0 0.6 1n 0.6)

.endif

.options method=trap

* KLU took a quarter off a short run of the model bench's tone deck on the
* same pump, and moved this bench's figures at typical by 0.1 % or less
.options klu

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set vhi = $&supply
setplot const
let hi = $vhi

* ----------------------------------------------------------------------------
* Phase plan
* ----------------------------------------------------------------------------

* phases in ps: 20 ps steps within 0.2 ns, then 0.3, 0.5, 0.7, 1.0 and 1.5 ns
let nsweep = 31
let coarse = vector(5) * 0
let coarse[0] = 300
let coarse[1] = 500
let coarse[2] = 700
let coarse[3] = 1000
let coarse[4] = 1500
let phase_ps = vector(nsweep) * 0
let k = 0
while k < 5
  let phase_ps[k] = -coarse[4 - k]
  let phase_ps[26 + k] = coarse[k]
  let k = k + 1
end
let k = 0
while k < 21
  let phase_ps[5 + k] = -200 + 20 * k
  let k = k + 1
end

* two settling cycles, the sweep, then the out step in the middle of the
* first of three cycles at zero error
let period = 8e-9
let first = 4e-9
let nwarm = 2
let nstep = 3
let ncycle = nwarm + nsweep + nstep
let tstep = first + (nwarm + nsweep) * period + period / 2
let tstop = first + ncycle * period - period / 2
let edge = 50e-12

let fb_pwl = vector(8 * ncycle + 2) * 0
let fb_pwl[0] = 0
let fb_pwl[1] = 0
let c = 0
while c < ncycle
  let shift = 0
  if c >= nwarm and c < nwarm + nsweep
    let shift = phase_ps[c - nwarm] * 1e-12
  end
  let rise = first + c * period + shift
  let fb_pwl[2 + 8 * c] = rise
  let fb_pwl[3 + 8 * c] = 0
  let fb_pwl[4 + 8 * c] = rise + edge
  let fb_pwl[5 + 8 * c] = hi
  let fb_pwl[6 + 8 * c] = rise + period / 2
  let fb_pwl[7 + 8 * c] = hi
  let fb_pwl[8 + 8 * c] = rise + period / 2 + edge
  let fb_pwl[9 + 8 * c] = 0
  let c = c + 1
end
alter @vfb_in[pwl] = fb_pwl

* ----------------------------------------------------------------------------
* Lead blocks of the lock run
* ----------------------------------------------------------------------------

* Each lead holds for a block of cycles, so the charge per cycle into the
* filter settles to it. The centre lies near the zero lead into the filter
* at offset code 3, so the pump node's mean stays near its 0.6 V start.
* The leads rise one step a block, because a block that follows a double
* step has not settled after eight cycles.
let lock_centre = 1.18e-9
let lock_step = 0.25e-9
let lock_warm = 2
let lock_length = 8
let lock_leads = vector(3) * 0
let lock_leads[0] = lock_centre - lock_step
let lock_leads[1] = lock_centre
let lock_leads[2] = lock_centre + lock_step
let nlock = lock_warm + 3 * lock_length
let lock_stop = first + nlock * period - period / 2

echo lock_start lock_stop lock_lead lock_block > pulse_lock_plan.txt
let lock_fb_pwl = vector(8 * nlock + 2) * 0
let c = 0
while c < nlock
  let block = -1
  if c >= lock_warm
    let block = floor((c - lock_warm) / lock_length)
  end
  let lead = lock_leads[0]
  if block >= 0
    let lead = lock_leads[block]
  end
  let start = first + c * period - period / 2
  let stop = start + period
  echo $&start $&stop $&lead $&block >> pulse_lock_plan.txt
  let rise = first + c * period + lead
  let lock_fb_pwl[2 + 8 * c] = rise
  let lock_fb_pwl[3 + 8 * c] = 0
  let lock_fb_pwl[4 + 8 * c] = rise + edge
  let lock_fb_pwl[5 + 8 * c] = hi
  let lock_fb_pwl[6 + 8 * c] = rise + period / 2
  let lock_fb_pwl[7 + 8 * c] = hi
  let lock_fb_pwl[8 + 8 * c] = rise + period / 2 + edge
  let lock_fb_pwl[9 + 8 * c] = 0
  let c = c + 1
end

* ----------------------------------------------------------------------------
* Transients at out 0.30, 0.60 and 0.90 V, each with a 0.2 V step
* ----------------------------------------------------------------------------

* The step goes towards mid-range, so out stays inside 0.30 to 0.90 V.
echo plan_start plan_stop plan_phase > pulse_plan.txt
let k = 0
while k < nsweep
  let start = first + (nwarm + k) * period - period / 2
  let stop = start + period
  let phase = phase_ps[k] * 1e-12
  echo $&start $&stop $&phase >> pulse_plan.txt
  let k = k + 1
end

foreach level 0.3 0.6 0.9
  let vset = $level
  let vnext = vset + 0.2
  if vset > 0.7
    let vnext = vset - 0.2
  end
  let out_pwl = vector(6)
  let out_pwl[0] = 0
  let out_pwl[1] = vset
  let out_pwl[2] = tstep
  let out_pwl[3] = vset
  let out_pwl[4] = tstep + 100e-12
  let out_pwl[5] = vnext
  alter @vout[pwl] = out_pwl
  tran 50p $&tstop 0 100p
  let charge_current = i(vout)
  let x_node = v(xcp.x)
  let vcp_node = v(xcp.vcp)
  let vcn_node = v(xcp.vcn)
  let out_node = v(out)
  wrdata pulse_wave_$level out_node charge_current x_node vcp_node vcn_node
end

* ----------------------------------------------------------------------------
* Lock run into the filter, offset code 3
* ----------------------------------------------------------------------------

* reset builds the circuit again and drops every earlier alter
alterparam lock = 1
reset
alter voffset1 dc = $vhi
alter voffset0 dc = $vhi
alter @vfb_in[pwl] = lock_fb_pwl
tran 50p $&lock_stop 0 100p
let charge_current = i(vout)
let out_node = v(out)
let vctrl_node = v(vctrl)
wrdata pulse_lock_wave out_node charge_current vctrl_node
.endc

.end
