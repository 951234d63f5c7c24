# CLOCK
# 50 MHz. Both edges launch and capture, so half-cycle paths have 10 ns.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# PORTS
# rst_n is asynchronous, and its release is timed as recovery and removal.
set_input_delay  4.0 -clock clk [all_inputs -no_clocks]
set_output_delay 4.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# ON-CHIP VARIATION
# Late paths are slowed and early paths sped up by 5% on cells and wires alike.
set_timing_derate -late  1.05
set_timing_derate -early 0.95
