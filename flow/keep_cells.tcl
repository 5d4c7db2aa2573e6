# Keep the fifteen cells of the phase generator

# freeze the signal nets before the rails exist
set_dont_touch [get_nets *]
set signal_nets [llength [get_nets *]]

# connect the rails, because global_connect skips dont_touch cells later
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# freeze every cell, so no repair step resizes or removes one
set_dont_touch [get_cells *]
puts "keep_cells: [llength [get_cells *]] cells and $signal_nets nets kept as synthesised"
