* ----------------------------------------------------------------------------
* lockwin.sp  slip flag, up and dn sampled after ref falls
* ----------------------------------------------------------------------------

.subckt lockwin ref up dn slip vdd vss

* ----------------------------------------------------------------------------
* Sample clocks
* ----------------------------------------------------------------------------
* The window is half the reference period less a few gate delays, so it
* follows the crystal and not an RC product.
xmc1   refn  ref   vdd   vdd sg13_lv_pmos w=1u   l=0.13u $ fanout near three into the up flop
xmc2   refn  ref   vss   vss sg13_lv_nmos w=0.5u l=0.13u

* dn rises before ref, so its sample must come later than ref's falling
* edge by more than dn's own delay. A delay of about 0.8 ns, mostly an rppd
* and cmim product, takes the dn window to 3.1 ns at typical. Only this
* part of the window spreads with RC.
xmk1   kd    ref   vdd   vdd sg13_lv_pmos w=1u   l=0.13u $ on-resistance well below 20 kohm
xmk2   kd    ref   vss   vss sg13_lv_nmos w=0.5u l=0.13u
xrk1   kd    kt    vss   rppd w=0.5u l=40u b=0 $ 20 kohm
xck1   kt    vss   cap_cmim w=6u l=6u $ 55 fF, RC 1.1 ns at typical
xmk3   kb    kt    vdd   vdd sg13_lv_pmos w=0.6u l=0.13u $ small, adds little to the 55 fF
xmk4   kb    kt    vss   vss sg13_lv_nmos w=0.3u l=0.13u
xmk5   dclk  kb    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmk6   dclk  kb    vss   vss sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* up data path
* ----------------------------------------------------------------------------
* up reaches its flop about 0.3 ns late, which brings the up window to
* 3.3 ns at typical, clear of half the reference period.
xmu1   ua    up    vdd   vdd sg13_lv_pmos w=0.6u l=0.5u $ long, sets the delay
xmu2   ua    up    vss   vss sg13_lv_nmos w=0.3u l=0.5u
xmu3   ud    ua    vdd   vdd sg13_lv_pmos w=0.6u l=0.5u
xmu4   ud    ua    vss   vss sg13_lv_nmos w=0.3u l=0.5u

* ----------------------------------------------------------------------------
* Sample flops
* ----------------------------------------------------------------------------
* Static kit flops, so every node has a DC path at power-up. Reset is not
* used, because the first falling ref edge loads both.
xfu    qu    refn  ud    vdd   vdd vss sg13g2_dfrbpq_1
xfd    qd    dclk  dn    vdd   vdd vss sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* slip
* ----------------------------------------------------------------------------
* slip moves up to 2.1 ns after ref falls (slow corners) and holds until
* the next fall, so it is stable at the rising edge that reads it.
xmo1   on1   qu    vdd   vdd sg13_lv_pmos w=1u   l=0.13u
xmo2   slipb qd    on1   vdd sg13_lv_pmos w=1u   l=0.13u
xmo3   slipb qu    vss   vss sg13_lv_nmos w=0.5u l=0.13u
xmo4   slipb qd    vss   vss sg13_lv_nmos w=0.5u l=0.13u
xmo5   slip  slipb vdd   vdd sg13_lv_pmos w=2u   l=0.13u $ drives the logic input and wire
xmo6   slip  slipb vss   vss sg13_lv_nmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw1    slip  vss   5f
cw2    kt    vss   1f
cw3    dclk  vss   2f
cw4    refn  vss   2f

.ends lockwin
