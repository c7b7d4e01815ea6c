current_design cfgreg16

# 10 ns, the clock of the paper's comparison
create_clock -name clk -period 10.0 [get_ports clk]

set inputs [all_inputs -no_clocks]
set_input_delay 2.0 -clock clk $inputs
set_output_delay 2.0 -clock clk [all_outputs]
