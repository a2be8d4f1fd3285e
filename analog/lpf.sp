* ----------------------------------------------------------------------------
* lpf.sp  third-order passive loop filter with RC trim
* ----------------------------------------------------------------------------

.subckt lpf in vctrl ctrim2 ctrim1 ctrim0 vss

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
xr1    in    nz    vss   rppd w=1u l=186.9u b=0 $ R1 48.1 kohm, Icp R1 holds if Rref matches
xr2    in    vctrl vss   rppd w=1u l=238.8u b=0 $ R2 61.4 kohm, third pole 9.3 MHz with 0.28 pF

* ----------------------------------------------------------------------------
* Fixed capacitors, 0.835 of nominal
* ----------------------------------------------------------------------------
xc1a   nz    vss   cap_cmim w=71.52u l=71.52u $ C1 30.7 pF in four plates, total C as the calibration's ramp assumes
xc1b   nz    vss   cap_cmim w=71.52u l=71.52u
xc1c   nz    vss   cap_cmim w=71.52u l=71.52u
xc1d   nz    vss   cap_cmim w=71.52u l=71.52u
xc2    in    vss   cap_cmim w=11.75u l=11.75u $ C2 0.209 pF, the pump's output adds about 0.18 pF
xc3    vctrl vss   cap_cmim w=5.22u  l=5.22u  $ C3 41.8 fF, the oscillator port adds about 0.23 pF

* ----------------------------------------------------------------------------
* Trim segments, 0.055, 0.11 and 0.22 of nominal
* ----------------------------------------------------------------------------
* An off segment has its bottom plate tied to its own top plate by a PMOS
* whose well sits on that top plate. The plate then follows the top plate,
* so the NMOS drain stays above vss and the cell needs no vdd pin. ctrim
* must only change with the loop open, because switching dumps the segment
* charge onto the filter.
xc1s0  nz    b10   cap_cmim w=36.68u l=36.68u $ 2.02 pF
xm1n0  b10   ctrim0 vss  vss sg13_lv_nmos w=2u   l=0.13u $ Ron under 1 % of R1
xm1p0  b10   ctrim0 nz   nz  sg13_lv_pmos w=1u   l=0.13u $ outdrives the 125 C NMOS leakage
xc1s1  nz    b11   cap_cmim w=51.90u l=51.90u $ 4.05 pF
xm1n1  b11   ctrim1 vss  vss sg13_lv_nmos w=4u   l=0.13u
xm1p1  b11   ctrim1 nz   nz  sg13_lv_pmos w=1u   l=0.13u
xc1s2  nz    b12   cap_cmim w=73.42u l=73.42u $ 8.10 pF
xm1n2  b12   ctrim2 vss  vss sg13_lv_nmos w=8u   l=0.13u
xm1p2  b12   ctrim2 nz   nz  sg13_lv_pmos w=1u   l=0.13u

xc2s0  in    b20   cap_cmim w=2.98u  l=2.98u  $ 13.8 fF, the cmim part of C2 only
xm2n0  b20   ctrim0 vss  vss sg13_lv_nmos w=0.15u l=0.13u $ Ron C far above the third pole
xm2p0  b20   ctrim0 in   in  sg13_lv_pmos w=0.3u l=0.5u
xc2s1  in    b21   cap_cmim w=4.23u  l=4.23u  $ 27.5 fF
xm2n1  b21   ctrim1 vss  vss sg13_lv_nmos w=0.2u l=0.13u
xm2p1  b21   ctrim1 in   in  sg13_lv_pmos w=0.3u l=0.5u
xc2s2  in    b22   cap_cmim w=6.01u  l=6.01u  $ 55.1 fF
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
