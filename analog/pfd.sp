* ----------------------------------------------------------------------------
* pfd.sp  TSPC phase-frequency detector
* ----------------------------------------------------------------------------

.subckt pfd ref fb hold up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* TSPC flops, D tied high
* ----------------------------------------------------------------------------
* arm is precharged while the clock is low and cleared by rst
xmu1   ua1   rst   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xmu2   uarm  ref   ua1   vdd sg13_lv_pmos w=0.6u l=0.13u
xmu3   uarm  rst   vss   vss sg13_lv_nmos w=1u   l=0.13u $ clears arm early in the reset pulse
xmu4   uy    uarm  vdd   vdd sg13_lv_pmos w=1.6u l=0.13u $ restores uy within 30 ps
xmu5   uy    ref   un1   vss sg13_lv_nmos w=0.8u l=0.13u
xmu6   un1   uarm  vss   vss sg13_lv_nmos w=0.8u l=0.13u

xmd1   da1   rst   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xmd2   darm  fb    da1   vdd sg13_lv_pmos w=0.6u l=0.13u
xmd3   darm  rst   vss   vss sg13_lv_nmos w=1u   l=0.13u
xmd4   dy    darm  vdd   vdd sg13_lv_pmos w=1.6u l=0.13u
xmd5   dy    fb    dn1   vss sg13_lv_nmos w=0.8u l=0.13u
xmd6   dn1   darm  vss   vss sg13_lv_nmos w=0.8u l=0.13u

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* small taps keep the output buffers off the reset path
xmpu6  ut    uy    vdd   vdd sg13_lv_pmos w=0.8u l=0.13u
xmnu6  ut    uy    vss   vss sg13_lv_nmos w=0.4u l=0.13u
xmpd6  dt    dy    vdd   vdd sg13_lv_pmos w=0.8u l=0.13u
xmnd6  dt    dy    vss   vss sg13_lv_nmos w=0.4u l=0.13u

* two stacks in swapped order, so up and dn see the same reset delay
xmr1   rstb  ut    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmr2   rstb  dt    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmr3   rstb  ut    rn1   vss sg13_lv_nmos w=0.8u l=0.13u
xmr4   rn1   dt    vss   vss sg13_lv_nmos w=0.8u l=0.13u
xmr7   rstb  dt    rn2   vss sg13_lv_nmos w=0.8u l=0.13u
xmr8   rn2   ut    vss   vss sg13_lv_nmos w=0.8u l=0.13u

* Part of the minimum pulse comes from rppd and cmim. Their product spreads
* 1.5 times from the fast to the slow corner where gate delay spreads twice,
* and the pulse must stay within 150 to 300 ps. The output buffers pass it at
* full width, so the RC is small.
xrr1   rstb  rsd   vss   rppd w=0.5u l=4u   b=0 $ 2.2 kohm
xcr1   rsd   vss   cap_cmim w=1.3u l=1.3u $ 3 fF
xmr5   rst   rsd   vdd   vdd sg13_lv_pmos w=1.2u l=0.13u
xmr6   rst   rsd   rn3   vss sg13_lv_nmos w=1.2u l=0.13u
xmr9   rst   holdb vdd   vdd sg13_lv_pmos w=0.3u l=0.13u
xmr10  rn3   holdb vss   vss sg13_lv_nmos w=2.4u l=0.13u $ wide, the stack adds little to the pulse

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------
* hold keeps both flops in reset, so no up or dn reaches the pump while the
* calibration ramp runs with cal_up
xmh1   holdb hold  vdd   vdd sg13_lv_pmos w=0.6u l=0.13u
xmh2   holdb hold  vss   vss sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* up and upb each leave after three stages (a pass gate stands in for the
* middle inverter on upb), and a weak cross-coupled pair aligns the crossings.
* Every stage drives a fanout near three, so each node reaches its rail
* within the shortest pulse and a pulse leaves as wide as it came in.
xmpu0  ua    uy    vdd   vdd sg13_lv_pmos w=3u   l=0.13u
xmnu0  ua    uy    vss   vss sg13_lv_nmos w=1.5u l=0.13u
xmpu1  ub    ua    vdd   vdd sg13_lv_pmos w=2u   l=0.13u
xmnu1  ub    ua    vss   vss sg13_lv_nmos w=1u   l=0.13u
xmpu2  up    ub    vdd   vdd sg13_lv_pmos w=5u   l=0.13u $ pump gate, lockwin and wire, about 10 fF
xmnu2  up    ub    vss   vss sg13_lv_nmos w=2.5u l=0.13u
xmtu1  ua    vdd   uc    vss sg13_lv_nmos w=1u   l=0.13u $ always on, delay of ub stage
xmtu2  ua    vss   uc    vdd sg13_lv_pmos w=2u   l=0.13u
xmpu3  upb   uc    vdd   vdd sg13_lv_pmos w=5u   l=0.13u
xmnu3  upb   uc    vss   vss sg13_lv_nmos w=2.5u l=0.13u
xmpu4  upb   up    vdd   vdd sg13_lv_pmos w=0.4u l=0.13u $ weak, a twelfth of the drivers
xmnu4  upb   up    vss   vss sg13_lv_nmos w=0.2u l=0.13u
xmpu5  up    upb   vdd   vdd sg13_lv_pmos w=0.4u l=0.13u
xmnu5  up    upb   vss   vss sg13_lv_nmos w=0.2u l=0.13u

xmpd0  da    dy    vdd   vdd sg13_lv_pmos w=3u   l=0.13u
xmnd0  da    dy    vss   vss sg13_lv_nmos w=1.5u l=0.13u
xmpd1  db    da    vdd   vdd sg13_lv_pmos w=2u   l=0.13u
xmnd1  db    da    vss   vss sg13_lv_nmos w=1u   l=0.13u
xmpd2  dn    db    vdd   vdd sg13_lv_pmos w=5u   l=0.13u
xmnd2  dn    db    vss   vss sg13_lv_nmos w=2.5u l=0.13u
xmtd1  da    vdd   dc    vss sg13_lv_nmos w=1u   l=0.13u
xmtd2  da    vss   dc    vdd sg13_lv_pmos w=2u   l=0.13u
xmpd3  dnb   dc    vdd   vdd sg13_lv_pmos w=5u   l=0.13u
xmnd3  dnb   dc    vss   vss sg13_lv_nmos w=2.5u l=0.13u
xmpd4  dnb   dn    vdd   vdd sg13_lv_pmos w=0.4u l=0.13u
xmnd4  dnb   dn    vss   vss sg13_lv_nmos w=0.2u l=0.13u
xmpd5  dn    dnb   vdd   vdd sg13_lv_pmos w=0.4u l=0.13u
xmnd5  dn    dnb   vss   vss sg13_lv_nmos w=0.2u l=0.13u

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw1    up    vss   3f
cw2    upb   vss   3f
cw3    dn    vss   3f
cw4    dnb   vss   3f
cw5    rst   vss   2f
cw6    holdb vss   1f

.ends pfd
