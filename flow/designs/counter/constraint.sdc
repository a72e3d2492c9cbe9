# counter: one clock, 5 ns (200 MHz); inputs and outputs against the same clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_delay 0.5 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.5 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.1 [all_inputs]
# design limit of flow/spec.toml: no driver with more than 16 loads (gated by block STA)
set_max_fanout 16 [current_design]
