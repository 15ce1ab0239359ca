# bpa_seq timing constraints

# Handset reference clock, 13.824 MHz
create_clock -name clk -period 72.338 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Drivers and loads at the block edge
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time EN and MODE against the clock
# The baseband's burst controller runs from the same reference, so EN and MODE arrive in step with
# CLK. Their input and output budgets bound the pass-through to en_pa and mode_pa.
set_input_delay -max 20.0 -clock clk [get_ports {en_pin mode_pin}]
set_input_delay -min 0.0 -clock clk [get_ports {en_pin mode_pin}]
set_output_delay -max 15.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Bound the asynchronous inputs
# TEST, CLO and CHI feed the first synchroniser flops, so no hold check applies to them. A
# maximum delay that ignores the clock tree keeps their wires short.
set_input_delay 0.0 -clock clk [get_ports {test clo chi}]
set_false_path -hold -from [get_ports {test clo chi}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {test clo chi}]

# TEST also selects the pins for en_pa and mode_pa without a clock. It is a static test-mode
# input, so that path has no clock to be timed against.
set_false_path -from [get_ports test] -to [get_ports {en_pa mode_pa}]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
