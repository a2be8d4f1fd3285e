# ----------------------------------------------------------------------------
# constraint.sdc  clocks, derate and ports of stiquad_logic
# ----------------------------------------------------------------------------

current_design stiquad_logic

set clk_period 8.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# fb is the divider output. It runs at the reference rate in lock, and is
# timed at 5 ns because the oscillator's top band over the lowest modulus
# gives up to 169 MHz during the band search.
create_clock -name refclk -period $clk_period [get_ports refclk]
create_clock -name fb     -period 5.0         [get_ports fb]
create_clock -name pclk   -period 20.0        [get_ports pclk]
set_clock_transition 0.15 [all_clocks]
set_clock_uncertainty 0.10 [all_clocks]

# Every crossing goes through sync_bits, a toggle handshake or the Gray
# count, except m into pword. That capture sits about 4 ns from the edge
# that moves m once the loop is locked, and a wrong capture during
# acquisition disturbs one division only.
set_clock_groups -asynchronous -group refclk -group fb -group pclk

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set apb_inputs  [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr irq}]
set ref_inputs  [get_ports {slip ramp_hi}]
set ref_outputs [get_ports {en band[*] trim[*] offset[*] cal_up frc frc_sel[*] ctrim[*] pfd_hold}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  4.0 -clock pclk   $apb_inputs
set_output_delay 4.0 -clock pclk   $apb_outputs
set_input_delay  1.6 -clock refclk $ref_inputs
set_output_delay 1.6 -clock refclk $ref_outputs

# The first 2/3 cell reads p up to 0.35 ns after its output rises
set_output_delay 0.35 -clock fb [get_ports {p[*]}]
