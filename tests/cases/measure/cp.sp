cp measure, straight-line pump currents
* ----------------------------------------------------------------------------
* cp.sp  pump currents with a known largest gap
* ----------------------------------------------------------------------------

* Each sweep pushes dir * (level + slope * (v(out) - 0.6)) uA into out. The
* largest gaps are 4.0 uA at 0.30 V (trim 0), 3.5 uA at 0.90 V (trim 32) and
* 2.8 uA at 0.90 V (trim 63). The currents at 0.60 V average 48.5, 95.25 and
* 140.5 uA.

vout   out   0  0.6
vlevel level 0  0
vslope slope 0  0
vdir   dir   0  1
bpump  0     out  i = v(dir) * 1e-6 * (v(level) + v(slope) * (v(out) - 0.6))

.control

* trim 0, up then down
alter vdir dc = 1
alter vlevel dc = 48
alter vslope dc = 10
dc vout 0.3 0.9 0.01
alter vdir dc = -1
alter vlevel dc = 49
alter vslope dc = 0
dc vout 0.3 0.9 0.01

* trim 32
alter vdir dc = 1
alter vlevel dc = 95
alter vslope dc = -5
dc vout 0.3 0.9 0.01
alter vdir dc = -1
alter vlevel dc = 95.5
alter vslope dc = 5
dc vout 0.3 0.9 0.01

* trim 63
alter vdir dc = 1
alter vlevel dc = 141
alter vslope dc = 6
dc vout 0.3 0.9 0.01
alter vdir dc = -1
alter vlevel dc = 140
alter vslope dc = 0
dc vout 0.3 0.9 0.01

.include ../../../benches/lib/measure_cp.inc
.endc

.end
