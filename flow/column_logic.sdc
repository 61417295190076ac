# Column logic constraints

create_clock -name clk -period 4.0 [get_ports clk]

# Ports other than the clock
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay -max 1.0 -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.2 -clock clk [all_outputs]

# Bound cmp's delay to the synchronizer's first stage and drop its hold
# check, because cmp is asynchronous and its edge can come at any time
set_input_delay 0.0 -clock clk [get_ports cmp]
set_max_delay -ignore_clock_latency 1.0 -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# Derate by 5%, in two commands because OpenROAD takes one of -early and
# -late at a time (STA-0110)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
