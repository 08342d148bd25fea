# 100 MHz, as for ub_readout: the period is chosen for the ss corner (1.08 V, 125 C).
current_design ub_readout_large

set clk_period 10.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
