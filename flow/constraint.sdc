set period 200.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DIN settles about 20 ns after the rising edge (twice that is budgeted) and
# is taken on the falling edge
set_input_delay -clock clk -max 40.0 [get_ports DIN]
set_input_delay -clock clk -min 0.0 [get_ports DIN]

# RST_N is released at any time and only clears the reset synchroniser
set_max_delay 20.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# loop controller registers in the same domain
set_output_delay -clock clk -max 40.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
