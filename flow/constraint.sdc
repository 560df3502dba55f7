# bitra_ctrl at 100 MHz

set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The host releases rst_n on a clk edge through its own reset synchroniser, so
# rst_n is timed as a data input and the recovery and removal checks stay in.
set inputs [all_inputs -no_clocks]
set_input_delay -max $io_delay -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs

# The outputs' receivers are given no hold time.
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate, early and late, on cells and nets at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
