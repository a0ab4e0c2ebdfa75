# reference, divided and divide-by-8 clocks
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name div_out -period 10.0 [get_ports div_out]
create_clock -name d8 -period 2.5 [get_ports d8]

# the domains meet only through synchronisers and a count read after it stops
set_clock_groups -asynchronous -group {clk} -group {div_out} -group {d8}

set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]
