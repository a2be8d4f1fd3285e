* ----------------------------------------------------------------------------
* lpf.sp  third-order passive loop filter with RC trim
* ----------------------------------------------------------------------------

.subckt lpf in vctrl ctrim2 ctrim1 ctrim0 vss

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
xr1    in    nz    vss   rppd w=1u l=187.0u b=0 $ R1 48.1 kohm, Icp R1 holds if Rref matches
xr2    in    vctrl vss   rppd w=1u l=242.3u b=0 $ R2 62.3 kohm, third pole 9.1 MHz with 0.28 pF

* ----------------------------------------------------------------------------
* Fixed capacitors, 0.835 of nominal
* ----------------------------------------------------------------------------
xc1a   nz    vss   cap_cmim w=80.45u l=80.45u $ C1 38.9 pF in four plates
xc1b   nz    vss   cap_cmim w=80.45u l=80.45u
xc1c   nz    vss   cap_cmim w=80.45u l=80.45u
xc1d   nz    vss   cap_cmim w=80.45u l=80.45u
xc2    in    vss   cap_cmim w=11.99u l=11.99u $ C2 0.218 pF, the pump's output adds about 0.18 pF
xc3    vctrl vss   cap_cmim w=5.22u  l=5.22u  $ C3 41.8 fF, the oscillator port adds about 0.23 pF

* ----------------------------------------------------------------------------
* Trim segments, 0.055, 0.11 and 0.22 of nominal
* ----------------------------------------------------------------------------
* An off segment has its bottom plate tied to its own top plate by a PMOS
* whose well sits on that top plate. The plate then follows the top plate,
* so the NMOS drain stays above vss and the cell needs no vdd pin. ctrim
* must only change with the loop open, because switching dumps the segment
* charge onto the filter.
xc1s0  nz    b10   cap_cmim w=41.27u l=41.27u $ 2.56 pF
xm1n0  b10   ctrim0 vss  vss sg13_lv_nmos w=2u   l=0.13u $ Ron under 1 % of R1
xm1p0  b10   ctrim0 nz   nz  sg13_lv_pmos w=1u   l=0.13u $ outdrives the 125 C NMOS leakage
xc1s1  nz    b11   cap_cmim w=58.38u l=58.38u $ 5.12 pF
xm1n1  b11   ctrim1 vss  vss sg13_lv_nmos w=4u   l=0.13u
xm1p1  b11   ctrim1 nz   nz  sg13_lv_pmos w=1u   l=0.13u
xc1s2  nz    b12   cap_cmim w=82.59u l=82.59u $ 10.2 pF
xm1n2  b12   ctrim2 vss  vss sg13_lv_nmos w=8u   l=0.13u
xm1p2  b12   ctrim2 nz   nz  sg13_lv_pmos w=1u   l=0.13u

xc2s0  in    b20   cap_cmim w=3.04u  l=3.04u  $ 14.3 fF, the cmim part of C2 only
xm2n0  b20   ctrim0 vss  vss sg13_lv_nmos w=0.15u l=0.13u $ Ron C far above the third pole
xm2p0  b20   ctrim0 in   in  sg13_lv_pmos w=0.3u l=0.5u
xc2s1  in    b21   cap_cmim w=4.32u  l=4.32u  $ 28.7 fF
xm2n1  b21   ctrim1 vss  vss sg13_lv_nmos w=0.2u l=0.13u
xm2p1  b21   ctrim1 in   in  sg13_lv_pmos w=0.3u l=0.5u
xc2s2  in    b22   cap_cmim w=6.13u  l=6.13u  $ 57.3 fF
xm2n2  b22   ctrim2 vss  vss sg13_lv_nmos w=0.4u l=0.13u
xm2p2  b22   ctrim2 in   in  sg13_lv_pmos w=0.3u l=0.5u

xc3s0  vctrl b30   cap_cmim w=1.30u  l=1.30u  $ 2.8 fF
xm3n0  b30   ctrim0 vss  vss sg13_lv_nmos w=0.15u l=0.13u
xm3p0  b30   ctrim0 vctrl vctrl sg13_lv_pmos w=0.15u l=0.5u
xc3s1  vctrl b31   cap_cmim w=1.86u  l=1.86u  $ 5.5 fF
xm3n1  b31   ctrim1 vss  vss sg13_lv_nmos w=0.15u l=0.13u
xm3p1  b31   ctrim1 vctrl vctrl sg13_lv_pmos w=0.15u l=0.5u
xc3s2  vctrl b32   cap_cmim w=2.66u  l=2.66u  $ 11 fF
xm3n2  b32   ctrim2 vss  vss sg13_lv_nmos w=0.15u l=0.13u
xm3p2  b32   ctrim2 vctrl vctrl sg13_lv_pmos w=0.15u l=0.5u

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw1 in    vss 5f
cw2 vctrl vss 2f

.ends lpf
