# ----------------------------------------------------------------------------
# t_noports_1.tcl    test case: a cell that never declares its ports
# ----------------------------------------------------------------------------

jidra::template t_noports_1 3
jidra::chain n 0.14 0.42 {VGND A Y}
