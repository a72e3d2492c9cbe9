# invchain has no flop: a virtual clock times input -> output through each chain
create_clock -name vclk -period 2.0
set_input_delay 0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.05 [all_inputs]
# design limit of flow/spec.toml: no driver with more than 16 loads (gated by block STA)
set_max_fanout 16 [current_design]
