current_design gdr_sar

# CLOCK
# Fifty times the tester's 200 kHz.
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# rst_n, tml, start and cmp are asynchronous and end on synchronisers; the delays only keep
# the ports' paths short.
set_input_delay [expr {$clk_period * 0.2}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
