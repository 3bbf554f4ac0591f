# Clock generator constraints

create_clock -name clk -period 100 [get_ports clk]
set_input_delay 0 -clock clk [get_ports rst_n]

# Load the outputs as benches/clockgen.sp does, wiring included
set_load 0.35 [get_ports {p1 p1b p2 p2b}]
set_load 0.55 [get_ports {p1d p1db p2d p2db}]
set_load 0.16 [get_ports latch]
set_load 0.15 [get_ports {rst rstb}]

# Bound every output to 5 ns after the clock edge
# The integration window, p2d rising to p2 falling, must last 45 ns of the
# 50 ns half period (architecture, Timing), which leaves 5 ns for a phase and
# its bottom-plate copy to rise after clk.
# latch is left out. Its window gate passes hold1_c only while phase1_n is
# high, which STA cannot see, so it reports the masked rising path through
# the whole loop. benches/clockgen.sp measures the window at every corner.
# OpenSTA breaks the phase loop at one input, so it times the gap path of one
# phase, and the other is its mirror image.
set phases [get_ports {p1 p1b p2 p2b p1d p1db p2d p2db rst rstb}]
set_max_delay 5 -from [get_ports {clk rst_n}] -to $phases
set_min_delay 0 -from [get_ports {clk rst_n}] -to $phases

# Derate 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
