# ----------------------------------------------------------------------------
# hold.tcl    supplies joined, rail and clock nets held
# ----------------------------------------------------------------------------

source $::env(JIDRA_DONT_TOUCH)

# supplies first: global_connect skips an instance that is dont_touch
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# no repair may buffer or resize one rail of a pair, or the written tree
set_dont_touch [get_nets $jidra_rail_nets]
set_dont_touch [get_nets $jidra_clock_nets]
set_dont_touch [get_cells $jidra_clock_buffers]
