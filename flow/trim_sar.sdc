# trim_sar at the tester's 1 MHz clock
current_design trim_sar

set period 1000.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]
# Hold compares one clock edge at both ends and needs little beyond the propagated skew
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Tester inputs and outputs, reset included
set_input_delay [expr {$period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_input_transition 2.0 [all_inputs]
set_load 0.02 [all_outputs]
