# ------------------------------------------------------------------------------
# constraint.sdc  1 MHz clock and I/O budget of tp_seq
# ------------------------------------------------------------------------------

set period         1000.0
set input_latest   200.0
set input_earliest 0.0
set output_budget  200.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The host launches every input from CLK, so an input can change right
# after the edge and hold is timed from a minimum delay of 0.
set_input_delay  -max $input_latest   -clock clk [all_inputs -no_clocks]
set_input_delay  -min $input_earliest -clock clk [all_inputs -no_clocks]
set_output_delay $output_budget -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
