lockwin measure, ten reference edges of known error and flag
* ----------------------------------------------------------------------------
* lockwin.sp  ref, fb, slip, up and dn of a swept window
* ----------------------------------------------------------------------------

* fb sits at errors 0, +1.0, +2.6, +3.0, +4.5, 0, -1.0, -2.2, -2.8 and
* -4.5 ns from the reference edges at 4 ns plus 8 ns steps. A late fb is
* read at the next edge, an early one at its own, so slip carries flag
* read_r from a ns after the fall before edge r. Here +3.0 and -2.8 ns are
* the shortest errors that flag, and every 4.5 ns case flags. The error at
* edge 6 shares its read with the zero at edge 5.

.param e0 = 0
.param e1 = 1.0n
.param e2 = 2.6n
.param e3 = 3.0n
.param e4 = 4.5n
.param e5 = 0
.param e6 = -1.0n
.param e7 = -2.2n
.param e8 = -2.8n
.param e9 = -4.5n

.param read1 = 0
.param read2 = 0
.param read3 = 0
.param read4 = 1
.param read5 = 1
.param read6 = 0
.param read7 = 0
.param read8 = 1
.param read9 = 1
.param uph  = 0
.param dnh  = 0

vvdd  vdd  0  1.2
vref  ref  0  pulse(0 1.2 4n 20p 20p 3.98n 8n)
vfb   fb   0  pwl(0 0
+     {4n+e0} 0 {4n+e0+20p} 1.2 {4n+e0+1n} 1.2 {4n+e0+1.02n} 0
+     {12n+e1} 0 {12n+e1+20p} 1.2 {12n+e1+1n} 1.2 {12n+e1+1.02n} 0
+     {20n+e2} 0 {20n+e2+20p} 1.2 {20n+e2+1n} 1.2 {20n+e2+1.02n} 0
+     {28n+e3} 0 {28n+e3+20p} 1.2 {28n+e3+1n} 1.2 {28n+e3+1.02n} 0
+     {36n+e4} 0 {36n+e4+20p} 1.2 {36n+e4+1n} 1.2 {36n+e4+1.02n} 0
+     {44n+e5} 0 {44n+e5+20p} 1.2 {44n+e5+1n} 1.2 {44n+e5+1.02n} 0
+     {52n+e6} 0 {52n+e6+20p} 1.2 {52n+e6+1n} 1.2 {52n+e6+1.02n} 0
+     {60n+e7} 0 {60n+e7+20p} 1.2 {60n+e7+1n} 1.2 {60n+e7+1.02n} 0
+     {68n+e8} 0 {68n+e8+20p} 1.2 {68n+e8+1n} 1.2 {68n+e8+1.02n} 0
+     {76n+e9} 0 {76n+e9+20p} 1.2 {76n+e9+1n} 1.2 {76n+e9+1.02n} 0)
vslip slip 0  pwl(0 0
+     9n 0 9.05n {1.2*read1}
+     17n {1.2*read1} 17.05n {1.2*read2}
+     25n {1.2*read2} 25.05n {1.2*read3}
+     33n {1.2*read3} 33.05n {1.2*read4}
+     41n {1.2*read4} 41.05n {1.2*read5}
+     49n {1.2*read5} 49.05n {1.2*read6}
+     57n {1.2*read6} 57.05n {1.2*read7}
+     65n {1.2*read7} 65.05n {1.2*read8}
+     73n {1.2*read8} 73.05n {1.2*read9})
rslip slip 0  1k

* one up and one dn pulse before the hold, and a planted pair after it
vup   up   0  pwl(0 0 20n 0 20.02n 1.2 22.8n 1.2 22.82n 0 90n 0 90.02n {1.2*uph} 91n {1.2*uph} 91.02n 0)
vdn   dn   0  pwl(0 0 55n 0 55.02n 1.2 60.2n 1.2 60.22n 0 93n 0 93.02n {1.2*dnh} 94n {1.2*dnh} 94.02n 0)

.tran 10p 100n 0 20p

.control
run
compose errors values 0 1.0 2.6 3.0 4.5 0 (-1.0) (-2.2) (-2.8) (-4.5)
let tfirst = 4n
let tref   = 8n
let theld  = 82n
.include ../../../benches/lib/measure_lockwin.inc
.endc

.end
