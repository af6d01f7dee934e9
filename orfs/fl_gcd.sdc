# The platform's gcd constraints (its constraint.sdc: 2.8 ns clock, 20 % of it as input and
# output delay), for the wrapper fl_gcd. The flboost cells' paths are timed as any other:
# their Liberty is the 0.60 V typical one, the kit's the 1.20 V one, so a path through them
# mixes two supplies no chip has at once (orfs/run.sh's summary reads the two apart).
current_design fl_gcd

set clk_name core_clock
set clk_port_name clk
set clk_period 2.8
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
