buf measure, four square waves of known duty cycle
* ----------------------------------------------------------------------------
* buf.sp  square waves at half the clock with set duty and edges
* ----------------------------------------------------------------------------

* Each output is high for duty % of its period at mid-swing, with straight
* edges, so its 20 to 80 % edge takes 0.6 of the edge time. Here the largest
* duty error is 3.0 % (oip) and the slowest edge 36 ps (the fall of oqn).

.param fin    = 3.3g
.param period = {2/fin}
.param low    = 1.30
.param high   = 1.65

.param duty_oip = 53.0
.param duty_oqp = 48.5
.param duty_oin = 51.0
.param duty_oqn = 50.4
.param rise_oip = 40p
.param fall_oip = 40p
.param rise_oqp = 30p
.param fall_oqp = 50p
.param rise_oin = 40p
.param fall_oin = 40p
.param rise_oqn = 40p
.param fall_oqn = 60p

voip  oip  0  pulse({low} {high} {0.00*period} {rise_oip} {fall_oip} {duty_oip/100*period-(rise_oip+fall_oip)/2} {period})
voqp  oqp  0  pulse({low} {high} {0.25*period} {rise_oqp} {fall_oqp} {duty_oqp/100*period-(rise_oqp+fall_oqp)/2} {period})
voin  oin  0  pulse({low} {high} {0.50*period} {rise_oin} {fall_oin} {duty_oin/100*period-(rise_oin+fall_oin)/2} {period})
voqn  oqn  0  pulse({low} {high} {0.75*period} {rise_oqn} {fall_oqn} {duty_oqn/100*period-(rise_oqn+fall_oqn)/2} {period})
rip   oip  0  1k
rqp   oqp  0  1k
rin   oin  0  1k
rqn   oqn  0  1k

* 2.5 V across 250 ohm, so icc_ma is 10
vvcb  vccb 0  2.5
rcb   vccb 0  250

.csparam fin = {fin}
.tran {1/(200*fin)} 4.5n 0 {1/(200*fin)}

.control
run
.include ../../../benches/lib/measure_buf.inc
.endc

.end
