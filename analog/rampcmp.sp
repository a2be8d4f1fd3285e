* ----------------------------------------------------------------------------
* rampcmp.sp  filter voltage against vfrc_hi
* ----------------------------------------------------------------------------

.subckt rampcmp en vctrl vfrc_hi ramp_hi vdd vss

* ----------------------------------------------------------------------------
* Bias, 5 uA
* ----------------------------------------------------------------------------

xi_en    enb en vdd vss                   sg13g2_inv_1
xb_sw    br enb vdd vdd                   sg13_lv_pmos w=1u   l=0.13u $ under 1 % of the resistor drop
xb_r     br nb vss                        rppd w=0.5u l=63u b=0 $ 33 kohm, (vdd - Vgs) / R near 5 uA
xb_n     nb nb vss vss                    sg13_lv_nmos w=2u   l=2u $ long, so the mirrors copy well
xb_off   nb enb vss vss                   sg13_lv_nmos w=0.3u l=0.13u $ empties the mirror gates while disabled

* ----------------------------------------------------------------------------
* Input pair and mirror load
* ----------------------------------------------------------------------------

* NMOS pair: the inputs sit at 5/8 of vdd, 0.71 to 0.79 V, which leaves
* the tail about 0.25 V.
xtail    tail nb vss vss                  sg13_lv_nmos w=4u   l=2u $ 10 uA, twice the bias device
xm1      d1 vctrl tail vss                sg13_lv_nmos w=4u   l=1u $ 4 um2 a side keeps the mismatch offset near 2 mV
xm2      o1 vfrc_hi tail vss              sg13_lv_nmos w=4u   l=1u
xm3      d1 d1 vdd vdd                    sg13_lv_pmos w=8u   l=1u $ wide, so d1 sits near 0.55 V and the pair stays saturated
xm4      o1 d1 vdd vdd                    sg13_lv_pmos w=8u   l=1u

* ----------------------------------------------------------------------------
* Second stage and output
* ----------------------------------------------------------------------------

* xm5 is twice xm4 and carries twice its current, so it trips with o1 at
* the mirror's own gate voltage and the stage adds no systematic offset.
xm5      o2 o1 vdd vdd                    sg13_lv_pmos w=16u  l=1u
xm6      o2 nb vss vss                    sg13_lv_nmos w=4u   l=2u $ 10 uA
xm7      o2 en vdd vdd                    sg13_lv_pmos w=0.3u l=0.13u $ holds ramp_hi low while disabled

xi_out   ramp_hi o2 vdd vss               sg13g2_inv_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

xw_in    vctrl vss                        cparasitic c=5f
xw_ref   vfrc_hi vss                      cparasitic c=5f
xw_tail  tail vss                         cparasitic c=2f
xw_o1    o1 vss                           cparasitic c=3f
xw_o2    o2 vss                           cparasitic c=3f
xw_nb    nb vss                           cparasitic c=5f
xw_out   ramp_hi vss                      cparasitic c=10f

.ends rampcmp
