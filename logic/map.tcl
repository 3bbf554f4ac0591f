# Mapping of one logic block onto sg13g2_stdcell
# Sourced by logic/synth.tcl and flow/netlist.tcl with top, rtl, blackbox and liberty set.

# Read the kit cells as blackboxes in their SPICE port order
yosys read_verilog -lib $blackbox

# Elaborate and map
# The power pins stay open until the end, so their warnings are expected.
yosys read_slang $rtl --top $top -Wno-unconnected-inout-port
yosys hierarchy -check -top $top
yosys synth -flatten -top $top
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys check -assert

# Split buses into single bits
# write_spice names a bus bit y_a.0, and ngspice takes the dot for a level of
# hierarchy in a probe, so the bits are named y_a_0 instead.
yosys splitnets -ports -format _

# Refuse anything that is not a kit cell
yosys select -assert-none "$top/c:* $top/t:sg13g2_* %d"
