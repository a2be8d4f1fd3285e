* ----------------------------------------------------------------------------
* coil.sp  centre-tapped tank coil, pi model
* ----------------------------------------------------------------------------
*
* Drawn coil: octagonal, two turns, symmetric with a centre tap, on TopMetal2
* (3.0 um thick, 0.011 ohm/sq) with one TopMetal1 crossunder a turn.
*
*   outer diameter          dout = 230 um
*   trace width             w    = 16 um
*   spacing                 s    = 3 um
*   turns                   n    = 2
*   inner diameter          din  = dout - 2nw - 2(n-1)s = 160 um
*   mean diameter           davg = 195 um, fill ratio 0.179
*   trace length            2 n davg tan(22.5 deg) 8/2 = 1292 um
*
* Inductance by the modified Wheeler expression (Mohan et al., IEEE JSSC,
* October 1999, octagonal K1 = 2.25, K2 = 3.55):
*   L = K1 mu0 n^2 davg / (1 + K2 rho) = 1.35 nH between p and n
*
* Series resistance at 3.3 GHz. TopMetal2 resistivity is 3.3e-8 ohm m, the
* skin depth 1.59 um and the effective thickness 1.35 um, so the sheet
* resistance rises to 0.0245 ohm/sq. 81 squares give 1.98 ohm, and the two
* TopMetal1 crossunders add 0.10 ohm, 2.08 ohm in all (Q = 13.4 from L and R).
* Aluminium rises 0.4 %/K at DC. Only part of the skin-limited resistance
* follows it, so the model takes 0.3 %/K (Q 10.4 at 125 C, 16.8 at -40 C).
*
* Shunt capacitance. TopMetal2 sits 11.2 um above the substrate in oxide
* (er 4.1, 3.24 aF/um2). 20700 um2 of trace with 1.5 times for fringe gives
* 100 fF, half at each end. The crossunders overlap 512 um2 through 2.8 um of
* oxide (6.6 fF) and the adjacent turns add about 5 fF between the ends.
*
* Substrate loss (Yue and Wong, IEEE JSSC, May 1998), 50 ohm cm p substrate
* taken as Gsub 2e-8 S/um2 and Csub 1e-3 fF/um2 under the trace:
*   Rsi = 2 / (A Gsub) = 4.8 kohm,  Csi = A Csub / 2 = 10.3 fF at each end
*
* Coupling between the two halves is folded into their self inductance, so
* the model is exact for the differential mode only.

.subckt coil p n ct vss

* series branch
lp      p       mid_p   0.674n
rp      mid_p   ct      1.04    tc1=3e-3
ln      n       mid_n   0.674n
rn      mid_n   ct      1.04    tc1=3e-3

* interwinding
cpn     p       n       12f

* oxide and substrate
cox_p   p       sub_p   50f
rsi_p   sub_p   vss     4.84k
csi_p   sub_p   vss     10.3f
cox_n   n       sub_n   50f
rsi_n   sub_n   vss     4.84k
csi_n   sub_n   vss     10.3f

.ends coil
