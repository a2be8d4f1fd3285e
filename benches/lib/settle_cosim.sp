* ----------------------------------------------------------------------------
* settle_cosim.sp  loop logic and fitted divider for settling runs
* ----------------------------------------------------------------------------

.subckt settle_logic ref fbclk rst vctrl_low vctrl_high vcoclk fbout watch_low watch_high vdd vss
+ x_frac=3276 n_int=26 delay=250p

* receivers
ain [vctrl_low vctrl_high rst ref fbclk] [low_d high_d rst_d ref_d fbclk_d] settle_logic_in
.model settle_logic_in adc_bridge
+ in_low     = {vdd / 2}
+ in_high    = {vdd / 2}
+ rise_delay = 50p
+ fall_delay = 50p

* integer and fractional words
xn4  vdd n4  loop_logic_bit word={n_int} weight=16
xn3  vdd n3  loop_logic_bit word={n_int} weight=8
xn2  vdd n2  loop_logic_bit word={n_int} weight=4
xn1  vdd n1  loop_logic_bit word={n_int} weight=2
xn0  vdd n0  loop_logic_bit word={n_int} weight=1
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

* logic and divider, most significant bit first as in settle_logic.sv; the
* path is relative to the run folder, where root links to the project
artl [low_d high_d rst_d ref_d fbclk_d n4 n3 n2 n1 n0 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0 vcoclk]
+    [low_seen_d high_seen_d p3_d p2_d p1_d p0_d out_d] settle_logic_rtl
.model settle_logic_rtl d_cosim
+ simulation = "ivlng"
+ sim_args   = ["root/build/logic/settle_logic.vvp"]
+ delay      = {delay}

* divider output driver
aout [out_d] [out_a] settle_logic_out
.model settle_logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 40p t_fall = 40p)
xbuf fbout out_a vdd vss sg13g2_buf_2

* watch inputs as the synchronizer passes them on, for the bench to read
aseen [low_seen_d high_seen_d] [watch_low watch_high] settle_logic_out

* wire loads
cw_low  vctrl_low  vss 5f
cw_high vctrl_high vss 5f

.ends settle_logic
