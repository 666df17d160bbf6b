# tiny with 1 pF on q: the output slew and the driver's load go past their Liberty limits
create_clock -name clk -period 500 [get_ports clk]
set_input_transition 0.1 [get_ports {clk d}]
set_input_delay -clock clk -max 100 [get_ports d]
set_input_delay -clock clk -min 1 [get_ports d]
set_load 1.0 [get_ports q]
set_output_delay -clock clk -max 400 [get_ports q]
set_output_delay -clock clk -min -200 [get_ports q]
