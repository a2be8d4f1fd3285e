cp noise measure, resistors of known noise
* ----------------------------------------------------------------------------
* cp_noise.sp  current noise of resistors held at 0.60 V
* ----------------------------------------------------------------------------

* r1 gives 4kT/r1 at every frequency, and r2 adds 4kT/r2 x^2 / (1 + x^2)
* through c2, with x = f / 100 kHz. 1 kohm gives 4.071 pA/rtHz at 27 C.

vout   out   0    dc 0.6 ac 1
hsense sense 0    vout 1
r1     out   0    1k
r2     out   mid  1k
c2     mid   0    1.591549n

.control

* r1 at 1 kohm, then 250 ohm
set noise_state = low
.include ../../../benches/lib/measure_cp_noise.inc

alter r1 = 250
set noise_state = high
.include ../../../benches/lib/measure_cp_noise.inc
.endc

.end
