current_design msieve_ctrl

set clk_period 30517.578
set clk_io_pct 0.2

create_clock -name always_on -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks always_on]

# INPUTS AND OUTPUTS
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock always_on [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock always_on [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
