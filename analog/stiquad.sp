* ----------------------------------------------------------------------------
* stiquad.sp  synthesizer top level
* ----------------------------------------------------------------------------

.subckt stiquad ref en band4 band3 band2 band1 band0
+ trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 cal_up frc frc_sel1 frc_sel0
+ ctrim2 ctrim1 ctrim0 pfd_hold p3 p2 p1 p0 fb slip ramp_hi vctrl_low vctrl_high
+ iplus qplus iminus qminus vcc vdd vss

* ----------------------------------------------------------------------------
* Bias, phase detector, lock window, pump, filter and comparators
* ----------------------------------------------------------------------------
xloop    ref en trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 cal_up
+        frc frc_sel1 frc_sel0 ctrim2 ctrim1 ctrim0 pfd_hold fb slip ramp_hi
+        vctrl_low vctrl_high vctrl ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vdd vss stiquad_loop

* ----------------------------------------------------------------------------
* Oscillator, quadrature divider and clock buffers
* ----------------------------------------------------------------------------
xvco     vctrl band4 band3 band2 band1 band0 en ib_vco vp vn vcc vdd vss vco
xqdiv    vp vn ib_qdiv ip in qp qn vcc vss qdiv
xbufi    ip in ib_buf0 iplus iminus vcc vss clkbuf
xbufq    qp qn ib_buf1 qplus qminus vcc vss clkbuf

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
xmmd     vp vn p3 p2 p1 p0 ib_div fb vcc vdd vss mmd

.ends stiquad

* ----------------------------------------------------------------------------
* Loop core
* ----------------------------------------------------------------------------

* Everything of the loop that runs on vdd alone. The settling run closes it
* around the fitted oscillator and divider.
.subckt stiquad_loop ref en trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0
+ cal_up frc frc_sel1 frc_sel0 ctrim2 ctrim1 ctrim0 pfd_hold fb slip ramp_hi
+ vctrl_low vctrl_high vctrl ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vdd vss

xbias    en ib_cp ib_vco ib_qdiv ib_buf0 ib_buf1 ib_div vfrc_lo vfrc_mid vfrc_hi vdd vss bias
xpfd     ref fb pfd_hold up upb dn dnb vdd vss pfd
xlockwin ref up dn slip vdd vss lockwin
xcp      up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 offset1 offset0 cal_up
+        frc frc_sel1 frc_sel0 vfrc_lo vfrc_mid vfrc_hi ib_cp cpout vdd vss cp
xlpf     cpout vctrl ctrim2 ctrim1 ctrim0 vss lpf
xramp    en vctrl vfrc_hi ramp_hi vdd vss rampcmp
xwatch   en vctrl vctrl_low vctrl_high vdd vss vwatch

.ends stiquad_loop
