# ----------------------------------------------------------------------------
# t_bare_1.tcl    test case: a wire to a contact the chain leaves out
# ----------------------------------------------------------------------------

jidra::template t_bare_1 4
set n [jidra::chain n 0.14 0.42 {VGND A - B Y}]
jidra::strip [jidra::at $n c1] 0.4 1.0
jidra::make_ports {VGND VNB VPB VPWR}
