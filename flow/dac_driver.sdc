# DAC driver constraints

# Time the combinational paths against a virtual clock
create_clock -name code -period 100
set_input_delay 0 -clock code [all_inputs]
set_output_delay 0 -clock code [all_outputs]

# Load every output with its switch gates and wiring, as benches/clockgen.sp does
set_load 0.04 [all_outputs]
set_load 0.55 -pin_load [get_ports {p1d p2d}]

# Bound the driver to the 2 ns gap
# The comparators latch as p1 falls, and their code must reach the reference
# switches before p2d rises (architecture, Timing). p2d rises a gap of at least
# 2 ns plus a bottom-plate delay of at least 0.3 ns after p1 falls at ss_cold.
set_max_delay 2 -from [all_inputs] -to [all_outputs]

# Derate 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
