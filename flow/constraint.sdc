# murline logic constraints

current_design murline_logic

# clk_logic at 75 MHz, above its top of 69 MHz
set clk_period 13.3
set io_delay [expr {0.2 * $clk_period}]
create_clock -name clk_logic -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk_logic]

# register bus and samplers run on clk_logic
set_input_delay $io_delay -clock clk_logic [delete_from_list [all_inputs -no_clocks] [get_ports {rst_n vc[*]}]]
set_output_delay $io_delay -clock clk_logic [all_outputs]

# Leave rst_n and the window comparators untimed. Both are asynchronous, and the
# flops behind them synchronise the reset's release and the comparator levels.
set_false_path -from [get_ports {rst_n vc[*]}]
