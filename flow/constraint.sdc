# Decimator constraints

current_design decimator

# Modulator clock
set clk_period 2000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DOUT is valid from 150 ns after the latch clock until the next latch clock
set_input_delay -max 150.0 -clock clk [get_ports bit_in]
set_input_delay -min 0.0 -clock clk [get_ports bit_in]

# The reset input is released through the two-stage synchroniser
set_false_path -from [get_ports rst_n]

# Word and strobe into logic on the same clock
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {data_out[*] data_valid}]
set_output_delay -min 0.0 -clock clk [get_ports {data_out[*] data_valid}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bit_in rst_n}]
set_load 0.01 [all_outputs]

# Derate of 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
