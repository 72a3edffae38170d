# tclk runs at a few mhz on the tester, so 20 ns leaves a wide margin
set clk_period 20.0
set in_max 5.0
set in_min 1.0
set out_max 5.0
set out_min 0.0

create_clock -name tclk -period $clk_period [get_ports tclk]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# data ports
# code_in to code through the mux is timed as an in-to-out path, with the period
# less both port delays (10 ns)
set data_inputs [get_ports {test_mode code_in[*]}]
set_input_delay -max $in_max -clock tclk $data_inputs
set_input_delay -min $in_min -clock tclk $data_inputs
set_output_delay -max $out_max -clock tclk [all_outputs]
set_output_delay -min $out_min -clock tclk [all_outputs]

# rst_n clears the registers at once, but the tester releases it in step with tclk.
# Its release is therefore held to recovery and removal against tclk.
set_input_delay -max $in_max -clock tclk [get_ports rst_n]
set_input_delay -min $in_min -clock tclk [get_ports rst_n]

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
