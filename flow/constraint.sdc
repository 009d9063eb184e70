current_design viswell_logic

# CLOCKS
create_clock -name ring_clk -period 4.0 [get_ports ring_clk]
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The samplers share the logic's clk pin. Their outputs change no sooner than 0.3 ns and settle within 2 ns of its edge.
set_input_delay -clock clk -max 2.0 [get_ports {sample[*]}]
set_input_delay -clock clk -min 0.3 [get_ports {sample[*]}]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EXCEPTIONS
# The decode reads C and H only after they have settled for half a ring period, so the crossing keeps a 2 ns bound instead of being cut by clock groups.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks ring_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks clk]

# rst_n is asynchronous to both clocks and its release is made safe in the logic, so it gets only a bound of one ring period.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
