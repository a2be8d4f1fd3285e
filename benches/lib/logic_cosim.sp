* ----------------------------------------------------------------------------
* logic_cosim.sp  modulator and P word in Icarus through d_cosim
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Constant word bit
* ----------------------------------------------------------------------------

* The bit is read from vdd against a threshold that is either below or above
* the rail, so a .param word reaches the RTL without any added source.
.subckt loop_logic_bit vdd bit word=0 weight=1
abit [vdd] [bit] loop_logic_level
.model loop_logic_level adc_bridge
+ in_low     = {10 - 9.9 * (floor(word / weight) - 2 * floor(word / (2 * weight)))}
+ in_high    = {10 - 9.9 * (floor(word / weight) - 2 * floor(word / (2 * weight)))}
+ rise_delay = 1p
+ fall_delay = 1p
.ends loop_logic_bit

* ----------------------------------------------------------------------------
* Loop logic
* ----------------------------------------------------------------------------

.subckt loop_logic ref fbclk rst p3 p2 p1 p0 vdd vss x_frac=3276 n_int=26

* clock and reset receivers
aclk [rst ref fbclk] [rst_d ref_d fbclk_d] loop_logic_in
.model loop_logic_in adc_bridge
+ in_low     = {vdd / 2}
+ in_high    = {vdd / 2}
+ rise_delay = 50p
+ fall_delay = 50p

* integer word
xn4  vdd n4  loop_logic_bit word={n_int} weight=16
xn3  vdd n3  loop_logic_bit word={n_int} weight=8
xn2  vdd n2  loop_logic_bit word={n_int} weight=4
xn1  vdd n1  loop_logic_bit word={n_int} weight=2
xn0  vdd n0  loop_logic_bit word={n_int} weight=1

* fractional word
xx12 vdd x12 loop_logic_bit word={x_frac} weight=4096
xx11 vdd x11 loop_logic_bit word={x_frac} weight=2048
xx10 vdd x10 loop_logic_bit word={x_frac} weight=1024
xx9  vdd x9  loop_logic_bit word={x_frac} weight=512
xx8  vdd x8  loop_logic_bit word={x_frac} weight=256
xx7  vdd x7  loop_logic_bit word={x_frac} weight=128
xx6  vdd x6  loop_logic_bit word={x_frac} weight=64
xx5  vdd x5  loop_logic_bit word={x_frac} weight=32
xx4  vdd x4  loop_logic_bit word={x_frac} weight=16
xx3  vdd x3  loop_logic_bit word={x_frac} weight=8
xx2  vdd x2  loop_logic_bit word={x_frac} weight=4
xx1  vdd x1  loop_logic_bit word={x_frac} weight=2
xx0  vdd x0  loop_logic_bit word={x_frac} weight=1

* RTL, listed most significant bit first as in loop_logic.sv; the path is
* relative to the run folder, where root links to the project
artl [rst_d ref_d fbclk_d n4 n3 n2 n1 n0 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0]
+    [p3_d p2_d p1_d p0_d] loop_logic_rtl
.model loop_logic_rtl d_cosim
+ simulation = "ivlng"
+ sim_args   = ["root/build/logic/loop_logic.vvp"]
+ delay      = 100p

* output drivers
ap [p3_d p2_d p1_d p0_d] [p3_a p2_a p1_a p0_a] loop_logic_out
.model loop_logic_out dac_bridge
+ out_low  = 0
+ out_high = {vdd}
+ t_rise   = 100p
+ t_fall   = 100p

xbuf3 p3 p3_a vdd vss sg13g2_buf_2
xbuf2 p2 p2_a vdd vss sg13g2_buf_2
xbuf1 p1 p1_a vdd vss sg13g2_buf_2
xbuf0 p0 p0_a vdd vss sg13g2_buf_2

* wire loads
cw_ref ref   vss 5f
cw_fb  fbclk vss 5f
cw_rst rst   vss 2f

.ends loop_logic
