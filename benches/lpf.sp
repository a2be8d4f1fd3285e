lpf bench
* ----------------------------------------------------------------------------
* lpf.sp  filter zero at every trim code
* ----------------------------------------------------------------------------

* R1 C1 of the frequency plan (model/filter_design.py)
.param rc_nominal = 1.7698u
.csparam rc_nominal = {rc_nominal}

* ----------------------------------------------------------------------------
* Pump node at the lock point, one filter a code
* ----------------------------------------------------------------------------

* in is forced, so the ratio nz/in holds R1 C1 alone whatever loads in and vctrl
vin        in 0 dc 0.6 ac 1
vhi        hi 0 {vdd}

xcode0     in vctrl0 0  0  0  0 lpf
xcode1     in vctrl1 0  0  hi 0 lpf
xcode2     in vctrl2 0  hi 0  0 lpf
xcode3     in vctrl3 0  hi hi 0 lpf
xcode4     in vctrl4 hi 0  0  0 lpf
xcode5     in vctrl5 hi 0  hi 0 lpf
xcode6     in vctrl6 hi hi 0  0 lpf
xcode7     in vctrl7 hi hi hi 0 lpf

* ----------------------------------------------------------------------------
* Zero near 90 kHz
* ----------------------------------------------------------------------------

.control
ac lin 1 90k 90k
.include lib/measure_lpf.inc
.endc

.end
