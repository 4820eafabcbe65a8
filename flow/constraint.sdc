# PH1 at 1 MHz
create_clock -name PH1 -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks PH1]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 10 -clock PH1 $inputs
set_output_delay 10 -clock PH1 [all_outputs]
set_load 0.01 [all_outputs]

# 5% derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
