* ----------------------------------------------------------------------------
* cp.sp  current-compensated charge pump
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Steering node follower
* ----------------------------------------------------------------------------

* Unity-gain follower for the steering node. Complementary pairs cover the
* whole 0.30 to 0.90 V range, and their four drain currents are mirrored
* at a ratio of two and summed at o, which is the only high-impedance node.
* The capacitance at o sets the single pole, so the loop has no Miller
* capacitor to slew.
.subckt cp_follow inp o vbn vbp vcasn vcasp vdd vss

* NMOS pair into PMOS diodes, 18 uA a side
xn_tail    tn vbn vss vss          sg13_lv_nmos w=9u    l=1u
xn_in1     na inp tn vss           sg13_lv_nmos w=8u    l=0.5u
xn_in2     nb o tn vss             sg13_lv_nmos w=8u    l=0.5u
xn_da      na na vdd vdd           sg13_lv_pmos w=12u   l=0.5u
xn_db      nb nb vdd vdd           sg13_lv_pmos w=12u   l=0.5u

* PMOS pair into NMOS diodes, 18 uA a side
xp_tail    tp vbp vdd vdd          sg13_lv_pmos w=18u   l=1u
xp_in1     pa inp tp vdd           sg13_lv_pmos w=16u   l=0.5u
xp_in2     pb o tp vdd             sg13_lv_pmos w=16u   l=0.5u
xp_da      pa pa vss vss           sg13_lv_nmos w=6u    l=0.5u
xp_db      pb pb vss vss           sg13_lv_nmos w=6u    l=0.5u

* cascoded folds of the two o-side currents
xf_n       fn nb vdd vdd           sg13_lv_pmos w=12u   l=0.5u
xf_ncas    nq vcasp fn vdd         sg13_lv_pmos w=12u   l=0.5u
xf_nd      nq nq vss vss           sg13_lv_nmos w=6u    l=0.5u
xf_p       fp pb vss vss           sg13_lv_nmos w=6u    l=0.5u
xf_pcas    pq vcasn fp vss         sg13_lv_nmos w=6u    l=0.5u
xf_pd      pq pq vdd vdd           sg13_lv_pmos w=12u   l=0.5u

* sum: sources In1 and Ip2, sinks In2 and Ip1
xo_na      o na vdd vdd            sg13_lv_pmos w=12u   l=0.5u m=2
xo_pq      o pq vdd vdd            sg13_lv_pmos w=12u   l=0.5u m=2
xo_nq      o nq vss vss            sg13_lv_nmos w=6u    l=0.5u m=2
xo_pa      o pa vss vss            sg13_lv_nmos w=6u    l=0.5u m=2

.ends cp_follow

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0
+ cal_up frc frc_sel1 frc_sel0 vfrc_lo vfrc_mid vfrc_hi ib out vdd vss

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------

xi_frc     frcb frc vdd vss              sg13g2_inv_1

* Each switch gate is driven by gates drawn here rather than taken from the
* library. The switch gate and its wiring hold 40 to 60 fF, which a library
* gate slews in some 300 ps, as long as the shortest pulse, and a switch that
* is still turning on when the pulse ends gives a charge that grows faster
* than the phase error. frc parks both mirrors on the steering node. Its
* parallel devices are small, because it only changes with the loop open.
xg_upb_n1  sw_upb up   gu1 vss           sg13_lv_nmos w=16u   l=0.13u ng=4
xg_upb_n2  gu1   frcb  vss vss           sg13_lv_nmos w=16u   l=0.13u ng=4
xg_upb_p1  sw_upb up   vdd vdd           sg13_lv_pmos w=3u    l=0.13u
xg_upb_p2  sw_upb frcb vdd vdd           sg13_lv_pmos w=0.5u  l=0.13u

xg_dn_p1   sw_dn dnb   gd1 vdd           sg13_lv_pmos w=24u   l=0.13u ng=4
xg_dn_p2   gd1   frc   vdd vdd           sg13_lv_pmos w=24u   l=0.13u ng=4
xg_dn_n1   sw_dn dnb   vss vss           sg13_lv_nmos w=2u    l=0.13u
xg_dn_n2   sw_dn frc   vss vss           sg13_lv_nmos w=0.5u  l=0.13u

* The steering switch of a side turns off only once its output switch is on.
* Near the ends of the range each switch of a pair conducts only near one
* rail of its gate, so with both gates driven at once there is a gap of
* some 40 ps in which the mirror charges its own drain, and that charge
* reaches out over the next few hundred picoseconds. Each steering gate is
* therefore a NOR or NAND of the PFD phase and the output switch's own gate,
* and the dummy on out turns with it.
xg_upd_p1  st_up sw_upb ua2 vdd          sg13_lv_pmos w=8u    l=0.13u
xg_upd_p2  ua2   upb   vdd vdd           sg13_lv_pmos w=8u    l=0.13u
xg_upd_n1  st_up sw_upb vss vss          sg13_lv_nmos w=4u    l=0.13u
xg_upd_n2  st_up upb   vss vss           sg13_lv_nmos w=2u    l=0.13u

xg_dnd_n1  st_dnb sw_dn da2 vss          sg13_lv_nmos w=4u    l=0.13u
xg_dnd_n2  da2   dn    vss vss           sg13_lv_nmos w=4u    l=0.13u
xg_dnd_p1  st_dnb sw_dn vdd vdd          sg13_lv_pmos w=6u    l=0.13u
xg_dnd_p2  st_dnb dn   vdd vdd           sg13_lv_pmos w=3u    l=0.13u

xg_off0    off0_en offset0 frcb vdd vss  sg13g2_and2_1
xg_off1    off1_en offset1 frcb vdd vss  sg13g2_and2_1
xg_cal     cal_enb cal_up frcb vdd vss   sg13g2_nand2_1

xi_trim5   trimb5 trim5 vdd vss          sg13g2_inv_1
xi_trim4   trimb4 trim4 vdd vss          sg13g2_inv_1
xi_trim3   trimb3 trim3 vdd vss          sg13g2_inv_1
xi_trim2   trimb2 trim2 vdd vss          sg13g2_inv_1
xi_trim1   trimb1 trim1 vdd vss          sg13g2_inv_1
xi_trim0   trimb0 trim0 vdd vss          sg13g2_inv_1

xi_sel1    sel1b frc_sel1 vdd vss        sg13g2_inv_1
xi_sel0    sel0b frc_sel0 vdd vss        sg13g2_inv_1
xg_lo      lo_b frc sel1b sel0b vdd vss  sg13g2_nand3_1
xg_mid     mid_b frc sel1b frc_sel0 vdd vss sg13g2_nand3_1
xg_hi      hi_b frc frc_sel1 vdd vss     sg13g2_nand2_1
xi_lo      lo_en lo_b vdd vss            sg13g2_inv_1
xi_mid     mid_en mid_b vdd vss          sg13g2_inv_1
xi_hi      hi_en hi_b vdd vss            sg13g2_inv_1

* ----------------------------------------------------------------------------
* Amplifier bias from ib
* ----------------------------------------------------------------------------

* ib diode at 20 uA; the follower's tails are 36 uA and its PMOS line is
* set at 2 uA
xb_diode   ib ib vss vss                 sg13_lv_nmos w=10u   l=2u ng=2
xb_copy    vbp ib vss vss                sg13_lv_nmos w=1u    l=2u
xb_pdiode  vbp vbp vdd vdd               sg13_lv_pmos w=2u    l=2u

* ----------------------------------------------------------------------------
* Reference current, vfrc_mid / rref
* ----------------------------------------------------------------------------

xref_n1    rn1 vfrc_mid rt vss           sg13_lv_nmos w=10u   l=1u
xref_n2    ref_g ra rt vss               sg13_lv_nmos w=10u   l=1u
xref_tail  rt ib vss vss                 sg13_lv_nmos w=2u    l=2u
xref_p1    rn1 rn1 vdd vdd               sg13_lv_pmos w=4u    l=2u
xref_p2    ref_g rn1 vdd vdd             sg13_lv_pmos w=4u    l=2u
xref_cc    ref_g vss                     cap_cmim w=18u l=18u

* wide and short, so the gate stays below the amplifier's ceiling with the
* source at vfrc_mid and vdd at 1.14 V
xref_pass  vp0 ref_g ra vss              sg13_lv_nmos w=40u   l=0.5u ng=4

* 48 kohm in rppd, the filter's resistor type, so Icp times R1 holds
xrref_a    ra rb vss                     rppd w=2u l=196u
xrref_b    rb vss vss                    rppd w=2u l=196u

* 64 units of 1/2 um at 0.2 uA each
xref_diode vp0 vp0 vdd vdd               sg13_lv_pmos w=64u   l=2u ng=8

* ----------------------------------------------------------------------------
* Trim DAC, (32 + trim) / 64 of the reference
* ----------------------------------------------------------------------------

xd_fix     dfix vp0 vdd vdd              sg13_lv_pmos w=32u   l=2u ng=4
xd_b5      db5 vp0 vdd vdd               sg13_lv_pmos w=32u   l=2u ng=4
xd_b4      db4 vp0 vdd vdd               sg13_lv_pmos w=16u   l=2u ng=2
xd_b3      db3 vp0 vdd vdd               sg13_lv_pmos w=8u    l=2u
xd_b2      db2 vp0 vdd vdd               sg13_lv_pmos w=4u    l=2u
xd_b1      db1 vp0 vdd vdd               sg13_lv_pmos w=2u    l=2u
xd_b0      db0 vp0 vdd vdd               sg13_lv_pmos w=1u    l=2u
xs_fix     dfix vss vtn vdd              sg13_lv_pmos w=2u    l=0.13u
xs_b5      db5 trimb5 vtn vdd            sg13_lv_pmos w=2u    l=0.13u
xs_b4      db4 trimb4 vtn vdd            sg13_lv_pmos w=1u    l=0.13u
xs_b3      db3 trimb3 vtn vdd            sg13_lv_pmos w=0.5u  l=0.13u
xs_b2      db2 trimb2 vtn vdd            sg13_lv_pmos w=0.5u  l=0.13u
xs_b1      db1 trimb1 vtn vdd            sg13_lv_pmos w=0.5u  l=0.13u
xs_b0      db0 trimb0 vtn vdd            sg13_lv_pmos w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* Gate lines
* ----------------------------------------------------------------------------

* This NMOS gains about a quarter of its current per volt of drain at the
* slow corner even at 2 um, so every NMOS mirror is cascoded. The cascode
* gate comes from a diode at twelve times the current density of the
* cascodes, which keeps the mirror devices below 0.25 V of drain and leaves
* the cascodes room down to out at 0.30 V.
xc_src     vcasn vp0 vdd vdd             sg13_lv_pmos w=16u   l=2u ng=2
xc_diode   vcasn vcasn vss vss           sg13_lv_nmos w=0.5u  l=3u

* wide-swing diode, and its copy into the PMOS diode
xt_ncas    vtn vcasn tn1 vss             sg13_lv_nmos w=4u    l=0.5u
xt_ndiode  tn1 vtn vss vss               sg13_lv_nmos w=32u   l=4u ng=4
xt_ccas    vtp vcasn tc1 vss             sg13_lv_nmos w=8u    l=0.5u
xt_ncopy   tc1 vtn vss vss               sg13_lv_nmos w=64u   l=4u ng=8
xt_pdiode  vtp vtp vdd vdd               sg13_lv_pmos w=65.25u l=2u ng=8
xt_cp      vtp vdd                       cap_cmim w=26u l=26u
xt_cn      vtn vss                       cap_cmim w=26u l=26u

* ----------------------------------------------------------------------------
* Output mirrors and switches
* ----------------------------------------------------------------------------

* Up near 0.8 uA/sq, down near 1.6 uA/sq. The PMOS diode is 2 % wider than a
* quarter of the up mirror, which brings up and down within 1 uA of each
* other at mid-range at every corner.
xup_fix    pu vtp vdd vdd                sg13_lv_pmos w=256u  l=2u ng=32
xup_comp   pu vcp vdd vdd                sg13_lv_pmos w=2u    l=2u
xdn_fix    nb vtn vss vss                sg13_lv_nmos w=256u  l=4u ng=32
xdn_comp   nb vcn vss vss                sg13_lv_nmos w=2u    l=4u
xdn_cas    nd vcasn nb vss               sg13_lv_nmos w=32u   l=0.5u ng=8

* The mirror current is steered to x, held at out, while its switch is off.
* Switches are minimum length for low charge.
xup_sw     out sw_upb pu vdd             sg13_lv_pmos w=10u   l=0.13u ng=4
xup_st     x st_up pu vdd                sg13_lv_pmos w=10u   l=0.13u ng=4
xup_dummy  out st_up out vdd             sg13_lv_pmos w=5u    l=0.13u ng=2
xdn_sw     out sw_dn nd vss              sg13_lv_nmos w=4u    l=0.13u ng=4
xdn_st     x st_dnb nd vss               sg13_lv_nmos w=4u    l=0.13u ng=4
xdn_dummy  out st_dnb out vss            sg13_lv_nmos w=2u    l=0.13u ng=2

* ----------------------------------------------------------------------------
* Compensators
* ----------------------------------------------------------------------------

* Static, with no loop. A sense device with its gate on out feeds a diode
* that each compensator mirrors. The NMOS sense current grows with out and
* adds charging current where the up mirror loses its drain headroom, and
* the PMOS sense current grows as out falls and adds discharging current
* where the down cascode runs out of room. Each sense device is degenerated
* by 50 kohm, and the widths were set by sweeping the cp bench over the
* three corners.
xk_up      vcp out ku vss                sg13_lv_nmos w=2u    l=2u
xk_upr     ku vss vss                    rppd w=1u l=192u
xk_upd     vcp vcp vdd vdd               sg13_lv_pmos w=8u    l=2u

xk_dn      vcn out kd vdd                sg13_lv_pmos w=8u    l=1u
xk_dnr     kd vdd vss                    rppd w=1u l=192u
xk_dnd     vcn vcn vss vss               sg13_lv_nmos w=8u    l=4u

* ----------------------------------------------------------------------------
* Steering node buffer
* ----------------------------------------------------------------------------

* The replicas below carry the idle side's current during a one-sided pulse,
* so the follower only follows out and absorbs the switching kicks. 0.7 pF
* at x keeps the single pole of the follower well below its mirror poles.
xab        out x ib vbp vfrc_lo vfrc_mid vdd vss cp_follow
xab_cx     x vss                         cap_cmim w=22u l=22u

* ----------------------------------------------------------------------------
* Idle-current replicas
* ----------------------------------------------------------------------------

* While one side conducts alone, the other side's idle current is still
* steered to x, and the follower can't supply 100 uA within the pulse. A
* replica of each side's current is switched onto x while that side
* conducts, and into a diode otherwise, so x carries no net current in any
* state of the switches. A replica only has to match within some 5 %, so it
* is short and drawn apart from the mirrors. Its finger width sets its
* current, as in the mirrors, and the widths were set by a DC sweep against
* the idle current that each one stands in for.
xr_up      ru vtp vdd vdd                sg13_lv_pmos w=84u   l=0.5u ng=8
xr_upc     ru vcp vdd vdd                sg13_lv_pmos w=0.5u  l=0.5u
xr_upsw    x sw_upb ru vdd               sg13_lv_pmos w=4u    l=0.13u ng=2
xr_upst    rud st_up ru vdd              sg13_lv_pmos w=4u    l=0.13u ng=2
xr_upd     rud rud vss vss               sg13_lv_nmos w=8u    l=0.5u

xr_dn      rdb vtn vss vss               sg13_lv_nmos w=128u  l=2u ng=8
xr_dnc     rdb vcn vss vss               sg13_lv_nmos w=0.5u  l=1u
xr_dncas   rd vcasn rdb vss              sg13_lv_nmos w=32u   l=0.5u ng=8
xr_dnsw    x sw_dn rd vss                sg13_lv_nmos w=2u    l=0.13u ng=2
xr_dnst    rdd st_dnb rd vss             sg13_lv_nmos w=2u    l=0.13u ng=2
xr_dnd     rdd rdd vdd vdd               sg13_lv_pmos w=30u   l=0.5u ng=4

* ----------------------------------------------------------------------------
* Offset sink and calibration source
* ----------------------------------------------------------------------------

* 4 % and 8 % slices of the down mirror and 1/64 of the up mirror, so both
* scale with trim
xo0_fix    no0 vtn vss vss               sg13_lv_nmos w=10.24u l=4u
xo0_cas    no0c vcasn no0 vss            sg13_lv_nmos w=1.28u l=0.5u
xo0_sw     out off0_en no0c vss          sg13_lv_nmos w=1u    l=0.13u
xo1_fix    no1 vtn vss vss               sg13_lv_nmos w=20.48u l=4u
xo1_cas    no1c vcasn no1 vss            sg13_lv_nmos w=2.56u l=0.5u
xo1_sw     out off1_en no1c vss          sg13_lv_nmos w=2u    l=0.13u

xcal_fix   pcal vtp vdd vdd              sg13_lv_pmos w=4u    l=2u
xcal_sw    out cal_enb pcal vdd          sg13_lv_pmos w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* Force switches
* ----------------------------------------------------------------------------

xf_lo_n    out lo_en vfrc_lo vss         sg13_lv_nmos w=1u    l=0.13u
xf_lo_p    out lo_b vfrc_lo vdd          sg13_lv_pmos w=2u    l=0.13u
xf_mid_n   out mid_en vfrc_mid vss       sg13_lv_nmos w=1u    l=0.13u
xf_mid_p   out mid_b vfrc_mid vdd        sg13_lv_pmos w=2u    l=0.13u
xf_hi_n    out hi_en vfrc_hi vss         sg13_lv_nmos w=1u    l=0.13u
xf_hi_p    out hi_b vfrc_hi vdd          sg13_lv_pmos w=2u    l=0.13u

.ends cp
