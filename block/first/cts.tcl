# ----------------------------------------------------------------------------
# cts.tcl    clock tree kept as written in the netlist
# ----------------------------------------------------------------------------

# The tree of kit clock buffers is part of the netlist and dont_touch, and
# clock_tree_synthesis would rebuild it (ODB-0370 on the held buffers), so
# the step is replaced and the written tree is timed as it stands.
proc clock_tree_synthesis {args} {
    puts "jidra: clock tree written into the netlist, clock_tree_synthesis not run"
}
set_propagated_clock [all_clocks]
