# central_block constraints: 1.0 ns clock, inputs 0.1 ns (min) to 0.2 ns (max) after it
current_design central_block

set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]

set inputs [all_inputs -no_clocks]
set_input_delay -max 0.2 -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs
set_output_delay 0.2 -clock clk [all_outputs]
