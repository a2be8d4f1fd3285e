* ----------------------------------------------------------------------------
* vco.sp  npn13G2 LC oscillator with band bank and followers
* ----------------------------------------------------------------------------

.subckt vco vctrl band4 band3 band2 band1 band0 en ib outp outn vcc vdd vss

* ============================================================================
* Tank
* ============================================================================

xcoil   tank_p  tank_n  vcc     vss     coil
xcfix   tank_p  tank_n  cap_cmim w=30u    l=30u                            $ 1.35 pF, sets the bank centre near 3.3 GHz

* ============================================================================
* Cross-coupled core
* ============================================================================

* The bases are AC-coupled and sit at vbb, so the tank can swing without
* taking the pair below 0.4 V Vce.
xq1a    tank_p  base_p  tail    vss     npn13G2 Nx=2
xq1b    tank_p  base_p  tail    vss     npn13G2 Nx=2
xq2a    tank_n  base_n  tail    vss     npn13G2 Nx=2
xq2b    tank_n  base_n  tail    vss     npn13G2 Nx=2
xcc1    tank_n  base_p  cap_cmim w=13u    l=13u                            $ 250 fF
xcc2    tank_p  base_n  cap_cmim w=13u    l=13u
xrb1    base_p  vbb     vss     rppd    w=1u     l=15u    b=0              $ 4 kohm, light tank load
xrb2    base_n  vbb     vss     rppd    w=1u     l=15u    b=0

* ============================================================================
* Bias ladders
* ============================================================================

* core and cascode bases from vcc
xrl1    vcc     vbb     vss     rppd    w=1u     l=61.4u  b=0              $ 62 uA ladder
xrl2    vbb     vcas    vss     rppd    w=1u     l=24.8u  b=0
xrl3    vcas    vss     vss     rppd    w=1u     l=68.9u  b=0
xdbb    vbb     vss     cap_cmim w=20u    l=20u
xdcas   vcas    vss     cap_cmim w=20u    l=20u

* Varactor wells from vdd on a ladder of their own. Loaded by the core's base
* current, the vcc ladder moved a 1.15 V tap to 1.01 V at slow and 1.25 V at
* fast (operating point of the vco bench's circuit).
xrt1    vdd     vg5     vss     rppd    w=1u     l=4.77u  b=0              $ 50 uA ladder
xrt2    vg5     vg4     vss     rppd    w=1u     l=5.08u  b=0
xrt3    vg4     vg3     vss     rppd    w=1u     l=5.15u  b=0
xrt4    vg3     vg2     vss     rppd    w=1u     l=5.38u  b=0
xrt5    vg2     vg1     vss     rppd    w=1u     l=5.77u  b=0
xrt6    vg1     vss     vss     rppd    w=1u     l=66.15u b=0
xdg1    vg1     vss     cap_cmim w=25u    l=25u                            $ varactor bias noise moves f directly
xdg2    vg2     vss     cap_cmim w=25u    l=25u
xdg3    vg3     vss     cap_cmim w=25u    l=25u
xdg4    vg4     vss     cap_cmim w=25u    l=25u
xdg5    vg5     vss     cap_cmim w=25u    l=25u

* ============================================================================
* Varactors
* ============================================================================

* Five PMOS varactors a side, gates on vctrl and wells AC-coupled to the tank,
* so frequency rises with vctrl. Each well sits on its own tap, about 70 mV
* apart, which spreads the gain over the control range. The top tap is held
* where the fast corner's well swing leaves 1.32 V gate to well at 0.30 V.

xcv1p   tank_p  well1p  cap_cmim w=14u    l=14u                            $ 294 fF
xcv2p   tank_p  well2p  cap_cmim w=14u    l=14u
xcv3p   tank_p  well3p  cap_cmim w=14u    l=14u
xcv4p   tank_p  well4p  cap_cmim w=14u    l=14u
xcv5p   tank_p  well5p  cap_cmim w=14u    l=14u
xrv1p   well1p  vg1     vss     rppd    w=1u     l=19.2u  b=0              $ 5 kohm, 1.7 ns with the coupling capacitor
xrv2p   well2p  vg2     vss     rppd    w=1u     l=19.2u  b=0
xrv3p   well3p  vg3     vss     rppd    w=1u     l=19.2u  b=0
xrv4p   well4p  vg4     vss     rppd    w=1u     l=19.2u  b=0
xrv5p   well5p  vg5     vss     rppd    w=1u     l=19.2u  b=0
xmv1p   well1p  vctrl   well1p  well1p  sg13_lv_pmos w=6.2u   l=0.5u   ng=6
xmv2p   well2p  vctrl   well2p  well2p  sg13_lv_pmos w=5.4u   l=0.5u   ng=6
xmv3p   well3p  vctrl   well3p  well3p  sg13_lv_pmos w=4.6u   l=0.5u   ng=6
xmv4p   well4p  vctrl   well4p  well4p  sg13_lv_pmos w=5.4u   l=0.5u   ng=6
xmv5p   well5p  vctrl   well5p  well5p  sg13_lv_pmos w=6.4u   l=0.5u   ng=6

xcv1n   tank_n  well1n  cap_cmim w=14u    l=14u
xcv2n   tank_n  well2n  cap_cmim w=14u    l=14u
xcv3n   tank_n  well3n  cap_cmim w=14u    l=14u
xcv4n   tank_n  well4n  cap_cmim w=14u    l=14u
xcv5n   tank_n  well5n  cap_cmim w=14u    l=14u
xrv1n   well1n  vg1     vss     rppd    w=1u     l=19.2u  b=0
xrv2n   well2n  vg2     vss     rppd    w=1u     l=19.2u  b=0
xrv3n   well3n  vg3     vss     rppd    w=1u     l=19.2u  b=0
xrv4n   well4n  vg4     vss     rppd    w=1u     l=19.2u  b=0
xrv5n   well5n  vg5     vss     rppd    w=1u     l=19.2u  b=0
xmv1n   well1n  vctrl   well1n  well1n  sg13_lv_pmos w=6.2u   l=0.5u   ng=6
xmv2n   well2n  vctrl   well2n  well2n  sg13_lv_pmos w=5.4u   l=0.5u   ng=6
xmv3n   well3n  vctrl   well3n  well3n  sg13_lv_pmos w=4.6u   l=0.5u   ng=6
xmv4n   well4n  vctrl   well4n  well4n  sg13_lv_pmos w=5.4u   l=0.5u   ng=6
xmv5n   well5n  vctrl   well5n  well5n  sg13_lv_pmos w=6.4u   l=0.5u   ng=6

* ============================================================================
* Band bank
* ============================================================================

* Band code 31 is the top of the range, so a switch closes while its bit is low.
xib0p   bandb0  band0   vdd     vdd     sg13_lv_pmos w=1u     l=0.13u
xib0n   bandb0  band0   vss     vss     sg13_lv_nmos w=0.5u   l=0.13u
xib1p   bandb1  band1   vdd     vdd     sg13_lv_pmos w=1u     l=0.13u
xib1n   bandb1  band1   vss     vss     sg13_lv_nmos w=0.5u   l=0.13u
xib2p   bandb2  band2   vdd     vdd     sg13_lv_pmos w=1u     l=0.13u
xib2n   bandb2  band2   vss     vss     sg13_lv_nmos w=0.5u   l=0.13u
xib3p   bandb3  band3   vdd     vdd     sg13_lv_pmos w=1u     l=0.13u
xib3n   bandb3  band3   vss     vss     sg13_lv_nmos w=0.5u   l=0.13u
xib4p   bandb4  band4   vdd     vdd     sg13_lv_pmos w=1u     l=0.13u
xib4n   bandb4  band4   vss     vss     sg13_lv_nmos w=0.5u   l=0.13u

* Off switches rest at vss through the pull-downs, which scale with their bit
* and stay above 5 kohm to keep the bank loss well below the coil loss.
xcb0p   tank_p  sw0p    cap_cmim w=5.25u  l=5.25u                          $ 41 fF, 10 % over binary for the LSB switch junctions
xcb0n   tank_n  sw0n    cap_cmim w=5.25u  l=5.25u
xms0    sw0p    bandb0  sw0n    vss     sg13_lv_nmos w=4.2u   l=0.13u  ng=3
xrd0p   sw0p    vss     vss     rppd    w=0.5u   l=154u   b=0
xrd0n   sw0n    vss     vss     rppd    w=0.5u   l=154u   b=0

xcb1p   tank_p  sw1p    cap_cmim w=7.05u  l=7.05u
xcb1n   tank_n  sw1n    cap_cmim w=7.05u  l=7.05u
xms1    sw1p    bandb1  sw1n    vss     sg13_lv_nmos w=8.4u   l=0.13u  ng=6
xrd1p   sw1p    vss     vss     rppd    w=0.5u   l=77u    b=0
xrd1n   sw1n    vss     vss     rppd    w=0.5u   l=77u    b=0

xcb2p   tank_p  sw2p    cap_cmim w=10u    l=10u
xcb2n   tank_n  sw2n    cap_cmim w=10u    l=10u
xms2    sw2p    bandb2  sw2n    vss     sg13_lv_nmos w=16.8u  l=0.13u  ng=12
xrd2p   sw2p    vss     vss     rppd    w=0.5u   l=38.5u  b=0
xrd2n   sw2n    vss     vss     rppd    w=0.5u   l=38.5u  b=0

xcb3p   tank_p  sw3p    cap_cmim w=14.05u l=14.05u
xcb3n   tank_n  sw3n    cap_cmim w=14.05u l=14.05u
xms3    sw3p    bandb3  sw3n    vss     sg13_lv_nmos w=33.6u  l=0.13u  ng=24
xrd3p   sw3p    vss     vss     rppd    w=1u     l=38.5u  b=0
xrd3n   sw3n    vss     vss     rppd    w=1u     l=38.5u  b=0

xcb4p   tank_p  sw4p    cap_cmim w=19.9u  l=19.9u
xcb4n   tank_n  sw4n    cap_cmim w=19.9u  l=19.9u
xms4    sw4p    bandb4  sw4n    vss     sg13_lv_nmos w=67.2u  l=0.13u  ng=48
xrd4p   sw4p    vss     vss     rppd    w=1u     l=19.2u  b=0
xrd4n   sw4n    vss     vss     rppd    w=1u     l=19.2u  b=0

* ============================================================================
* Isolation followers
* ============================================================================

* Four Nx=1 devices a side, because the kit draws one area factor for each
* instance. One device a side gave up to 15 mV between outp and outn and a
* 0.8 % duty error (vco bench circuit at band 17, typical, eight mismatch
* seeds).
xqf1a   vcc     tank_p  outp    vss     npn13G2 Nx=1                       $ 0.8 mA a side
xqf1b   vcc     tank_p  outp    vss     npn13G2 Nx=1
xqf1c   vcc     tank_p  outp    vss     npn13G2 Nx=1
xqf1d   vcc     tank_p  outp    vss     npn13G2 Nx=1
xqf2a   vcc     tank_n  outn    vss     npn13G2 Nx=1
xqf2b   vcc     tank_n  outn    vss     npn13G2 Nx=1
xqf2c   vcc     tank_n  outn    vss     npn13G2 Nx=1
xqf2d   vcc     tank_n  outn    vss     npn13G2 Nx=1
xqc1    outp    vcas    sink_p  vss     npn13G2 Nx=1                       $ cascode keeps vcc off the NMOS sink
xqc2    outn    vcas    sink_n  vss     npn13G2 Nx=1

* ============================================================================
* Current mirror and enable
* ============================================================================

xmd     ib      ib      vss     vss     sg13_lv_nmos w=1u     l=0.5u       $ 20 uA reference
xmpass  ib      en      nbias   vss     sg13_lv_nmos w=1u     l=0.13u
xmoff   nbias   en_b    vss     vss     sg13_lv_nmos w=1u     l=0.13u
xmip    en_b    en      vdd     vdd     sg13_lv_pmos w=1u     l=0.13u
xmin    en_b    en      vss     vss     sg13_lv_nmos w=0.5u   l=0.13u

xmt     tail    nbias   vss     vss     sg13_lv_nmos w=140u   l=0.5u   ng=28 $ 140x, 2.8 mA tail
xmf1    sink_p  nbias   vss     vss     sg13_lv_nmos w=40u    l=0.5u   ng=8 $ 40x, 0.8 mA
xmf2    sink_n  nbias   vss     vss     sg13_lv_nmos w=40u    l=0.5u   ng=8

* ============================================================================
* wire loads
* ============================================================================

cw_tp   tank_p  vss     10f
cw_tn   tank_n  vss     10f
cw_op   outp    vss     15f
cw_on   outn    vss     15f
cw_vc   vctrl   vss     5f

* n-well to substrate under each varactor, estimated
cj_w1p  well1p  vss     10f
cj_w2p  well2p  vss     10f
cj_w3p  well3p  vss     10f
cj_w4p  well4p  vss     10f
cj_w5p  well5p  vss     10f
cj_w1n  well1n  vss     10f
cj_w2n  well2n  vss     10f
cj_w3n  well3n  vss     10f
cj_w4n  well4n  vss     10f
cj_w5n  well5n  vss     10f

.ends vco
