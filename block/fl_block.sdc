# fl_block constraints. No registers: a virtual clock times the path from the input pin
# through the long nets to the output pins. The block is not a speed claim: the period is
# one the slow corner (mos_ss, 0.54 V, -40 C) meets, where each ~1.1 mm TopMetal2 stage takes
# 24-38 ns and the path has four of them (127 ns); the test asks for slack >= 0 at both corners.
create_clock -name vclk -period 200
set_input_delay  0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports {out_e out_w}]
set_input_transition 0.1 [get_ports in]
set_load 0.005 [get_ports {out_e out_w}]
