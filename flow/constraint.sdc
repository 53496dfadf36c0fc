current_design jda_gain_control

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
# The gain code and enable are launched, and every output captured, by ordinary
# flops of the 1.2 V core domain on this clock. 4 ns stands for such a flop's
# clock-to-output or setup time with the core routing to it. The least input
# delay is a fast flop on a short route, and an output's least delay of 0
# leaves the receiving flop's hold time to the routing.
set data_inputs [get_ports {gain[*] enable}]
set_input_delay -clock clk -max 4 $data_inputs
set_input_delay -clock clk -min 0.5 $data_inputs
set_output_delay -clock clk -max 4 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is asserted and released at any time and its release is resynchronised
# by the module's two reset flops, so only a bound of one period on its delay
# is kept and its removal check is waived. The input delay of 0 only gives the
# port a clock, and the bound below replaces its recovery check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
