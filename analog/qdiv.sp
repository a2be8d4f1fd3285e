* ----------------------------------------------------------------------------
* qdiv.sp  CML divide-by-two with quadrature outputs
* ----------------------------------------------------------------------------

.subckt qdiv clkp clkn ib ip in qp qn vcc vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xm0   ib   ib   vss  vss  sg13_lv_nmos w=2u   l=1u ng=1  $ 20 uA reference diode, long L for ratio accuracy
xm1   tm   ib   vss  vss  sg13_lv_nmos w=150u l=1u ng=15 $ 75:1, 2 mA master tail
xm2   ts   ib   vss  vss  sg13_lv_nmos w=150u l=1u ng=15 $ 75:1, 2 mA slave tail

* ----------------------------------------------------------------------------
* Master latch, tracks while clkp is high
* ----------------------------------------------------------------------------

* The kit draws one area factor for each npn13G2 instance whatever its Nx,
* so every device is built of parallel Nx=1 units to average its mismatch.
xq1a  am   clkp tm   vss  npn13G2 Nx=1 $ 1 mA a unit keeps Vbe under 0.96 V cold
xq1b  am   clkp tm   vss  npn13G2 Nx=1
xq2a  bm   clkn tm   vss  npn13G2 Nx=1
xq2b  bm   clkn tm   vss  npn13G2 Nx=1
xq3a  in   qn   am   vss  npn13G2 Nx=1
xq3b  in   qn   am   vss  npn13G2 Nx=1
xq4a  ip   qp   am   vss  npn13G2 Nx=1
xq4b  ip   qp   am   vss  npn13G2 Nx=1
xq5a  in   ip   bm   vss  npn13G2 Nx=1
xq5b  in   ip   bm   vss  npn13G2 Nx=1
xq6a  ip   in   bm   vss  npn13G2 Nx=1
xq6b  ip   in   bm   vss  npn13G2 Nx=1
xr1   vcc  ip   vss  rppd w=3u l=1u b=0 $ 0.26 V swing holds Vce over 0.4 V hot
xr2   vcc  in   vss  rppd w=3u l=1u b=0

* ----------------------------------------------------------------------------
* Slave latch, tracks while clkn is high
* ----------------------------------------------------------------------------

xq7a  as   clkn ts   vss  npn13G2 Nx=1
xq7b  as   clkn ts   vss  npn13G2 Nx=1
xq8a  bs   clkp ts   vss  npn13G2 Nx=1
xq8b  bs   clkp ts   vss  npn13G2 Nx=1
xq9a  qn   ip   as   vss  npn13G2 Nx=1
xq9b  qn   ip   as   vss  npn13G2 Nx=1
xq10a qp   in   as   vss  npn13G2 Nx=1
xq10b qp   in   as   vss  npn13G2 Nx=1
xq11a qn   qp   bs   vss  npn13G2 Nx=1
xq11b qn   qp   bs   vss  npn13G2 Nx=1
xq12a qp   qn   bs   vss  npn13G2 Nx=1
xq12b qp   qn   bs   vss  npn13G2 Nx=1
xr3   vcc  qp   vss  rppd w=3u l=1u b=0
xr4   vcc  qn   vss  rppd w=3u l=1u b=0

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------

* About 1 fF is added for each strap between the split units.

cw1   ip   vss  10f
cw2   in   vss  10f
cw3   qp   vss  10f
cw4   qn   vss  10f
cw5   am   vss  3f
cw6   bm   vss  3f
cw7   as   vss  3f
cw8   bs   vss  3f
cw9   tm   vss  4f
cw10  ts   vss  4f

.ends qdiv
