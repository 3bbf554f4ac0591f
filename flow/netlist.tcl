# Gate-level Verilog of one logic block for the flow
# Usage: yosys -p "tcl flow/netlist.tcl TOP RTL BLACKBOX LIBERTY OUTPUT"

if {$argc != 5} {
  error "usage: netlist.tcl TOP RTL BLACKBOX LIBERTY OUTPUT"
}
lassign $argv top rtl blackbox liberty output

# Map as logic/synth.tcl does, registers included
# dfflibmap finds nothing to map in clockgen and dac_driver, so their cells
# stay exactly those of build/logic.
yosys read_verilog -lib $blackbox
yosys read_slang $rtl --top $top -Wno-unconnected-inout-port
yosys hierarchy -check -top $top
yosys synth -flatten -top $top
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys check -assert
yosys select -assert-none "$top/c:* $top/t:sg13g2_* %d"

# Write plain Verilog, bus bits as single ports (y_a_0), as logic/synth.tcl names them
yosys splitnets -ports -format _
yosys setattr -mod -unset top $top
yosys write_verilog -noattr -noexpr $output
