lpf measure, eight RC sections of known time constant
* ----------------------------------------------------------------------------
* lpf.sp  R1 C1 of each trim code against a 1 us plan
* ----------------------------------------------------------------------------

* Codes 0 to 7 give 0.90 to 1.11 of the plan in 0.03 steps, so code 3
* (0.99) is the nearest, 1 % off.

.param rc_nominal = 1u
.param r1 = 10k
.param c0 = 90p
.param c1 = 93p
.param c2 = 96p
.param c3 = 99p
.param c4 = 102p
.param c5 = 105p
.param c6 = 108p
.param c7 = 111p
.csparam rc_nominal = {rc_nominal}

.subckt zero in r=10k c=100p
rz in nz {r}
cz nz 0 {c}
.ends zero

vin    in 0 dc 0.6 ac 1
xcode0 in zero r={r1} c={c0}
xcode1 in zero r={r1} c={c1}
xcode2 in zero r={r1} c={c2}
xcode3 in zero r={r1} c={c3}
xcode4 in zero r={r1} c={c4}
xcode5 in zero r={r1} c={c5}
xcode6 in zero r={r1} c={c6}
xcode7 in zero r={r1} c={c7}

.control
ac lin 1 90k 90k
.include ../../../benches/lib/measure_lpf.inc
.endc

.end
