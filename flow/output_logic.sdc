# Output logic constraints

create_clock -name clk -period 100 [get_ports clk]

# Time the code from both clock edges
# A decision settles before p2d rises, within 5 ns of its clk edge, because
# the integration window leaves 5 ns of the 50 ns half period (architecture,
# Timing). The previous code holds until the next decision, at least as long
# as the clock edge takes to reach the comparators, so hold is judged against 0.
set_input_delay -max 5 -clock clk [get_ports {t0 t1 t2 t3}]
set_input_delay -max 5 -clock clk -clock_fall -add_delay [get_ports {t0 t1 t2 t3}]
set_input_delay -min 0 -clock clk [get_ports {t0 t1 t2 t3}]
set_input_delay -min 0 -clock clk -clock_fall -add_delay [get_ports {t0 t1 t2 t3}]
set_input_delay 0 -clock clk [get_ports rst_n]

# Deliver both samples within the period
set_output_delay 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# Derate 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
