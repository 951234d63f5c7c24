create_clock -name clk -period 20.0 [get_ports clk]
# 5% either way
set_timing_derate -late  1.05
set_timing_derate -early 0.95
