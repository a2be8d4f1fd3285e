mmd measure, five segments of known period
* ----------------------------------------------------------------------------
* mmd.sp  output periods set in input cycles, one set a segment
* ----------------------------------------------------------------------------

* Each segment's output first rises 1 ns after the segment starts and then
* repeats every modulus input cycles of 1/3.6 GHz. Here every modulus is the
* one asked for, so no errors are counted.

.param tin  = {1/3.6e9}
.param mod0 = 16
.param mod1 = 22
.param mod2 = 26
.param mod3 = 30
.param mod4 = 31

vs0   s0   0  pulse(0 1.2 {12n+1n}   20p 20p {mod0*tin/2} {mod0*tin})
vs1   s1   0  pulse(0 1.2 {26.5n+1n} 20p 20p {mod1*tin/2} {mod1*tin})
vs2   s2   0  pulse(0 1.2 {44n+1n}   20p 20p {mod2*tin/2} {mod2*tin})
vs3   s3   0  pulse(0 1.2 {63.5n+1n} 20p 20p {mod3*tin/2} {mod3*tin})
vs4   s4   0  pulse(0 1.2 {85.5n+1n} 20p 20p {mod4*tin/2} {mod4*tin})
bout  out  0  v = time < 26.5n ? v(s0) : time < 44n ? v(s1) : time < 63.5n ? v(s2) : time < 85.5n ? v(s3) : v(s4)
rout  out  0  1k

.tran 5p 104n 0 5p

.control
run
.include ../../../benches/lib/measure_mmd.inc
.endc

.end
