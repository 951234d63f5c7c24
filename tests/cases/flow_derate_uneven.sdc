create_clock -name clk -period 20.0 [get_ports clk]
set_timing_derate -early 0.9
set_timing_derate -late 1.03
