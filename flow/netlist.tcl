# Gate-level Verilog of one logic block for the flow
# Usage: yosys -p "tcl flow/netlist.tcl TOP RTL BLACKBOX LIBERTY OUTPUT"

if {$argc != 5} {
  error "usage: netlist.tcl TOP RTL BLACKBOX LIBERTY OUTPUT"
}
lassign $argv top rtl blackbox liberty output

# Map with the steps of logic/synth.tcl, registers included
# dfflibmap finds nothing to map in clockgen and dac_driver, so their cells
# stay exactly those of build/logic.
source logic/map.tcl

# Write plain Verilog
yosys setattr -mod -unset top $top
yosys write_verilog -noattr -noexpr $output
