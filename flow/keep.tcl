# Keep every cell and net of a hand-built block

# Mark the signal nets before the supply nets exist
set_dont_touch [get_nets *]

# Connect the supplies, because global_connect skips held cells
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
puts "keep: [llength [get_cells *]] cells and their nets held"
