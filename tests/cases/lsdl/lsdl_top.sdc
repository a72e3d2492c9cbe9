# tests/test_88_lsdl_liberty.py.  The latch inputs are launched by the falling
# clock edge (-clock_fall): a domino input may only rise while CLK is low
# (hold_falling), so data launched at the rising edge would violate it by design.
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports {d1 d2 d3 d4}]
set_input_delay 0.2 -clock clk -clock_fall [get_ports {d1 d2 d3 d4}]
set_output_delay 0.2 -clock clk [get_ports {y1 y2 y3}]
set_load 0.002 [get_ports {y1 y2 y3}]
