# Merit block: ideal clock, D from an input port, Q to an output port
create_clock -name clk -period 1.0 [get_ports clk]
set_clock_transition 0.0966 [get_clocks clk]
set_input_delay -clock clk -min 0.1 [get_ports d]
set_input_delay -clock clk -max 0.2 [get_ports d]
set_input_transition 0.0966 [get_ports d]
set_output_delay -clock clk 0.2 [get_ports q]
set_load 0.0234 [get_ports q]
